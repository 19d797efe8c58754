* ============================================================================
* mirror_bank.spice   wide-swing cascoded PMOS mirror of the core
* ============================================================================
* The input diode takes the N2 branch at ref. Outputs feed N1 (g12), the
* VTD branch, the start-up sense leg and the buffer's reference leg, whose
* ratio RANGE switches so that the buffer current holds in both ranges.

.subckt mirror_bank ref g12 vtd bias_buf bias_su sel_wide sel_high vdd vss

* ----------------------------------------------------------------------------
* Core legs, 1:1
* ----------------------------------------------------------------------------
* 361 um2 mirror devices keep the ratio sigma near 0.25 % and stay in strong
* inversion at 0.8 uA. The gate line is the ref node itself (wide swing).
XPMr  xr  ref vdd vdd     sg13_hv_pmos w=19u l=19u   $ input, 361 um2 for matching
XPCr  ref vbc xr  vdd     sg13_hv_pmos w=19u l=4u    $ cascode, low VSD at the input
XPMg  xg  ref vdd vdd     sg13_hv_pmos w=19u l=19u   $ output to N1, 361 um2
XPCg  g12 vbc xg  vdd     sg13_hv_pmos w=19u l=4u    $ cascode
XPMv  xv  ref vdd vdd     sg13_hv_pmos w=19u l=19u   $ output to VTD, 361 um2
XPCv  vtd vbc xv  vdd     sg13_hv_pmos w=19u l=4u    $ cascode, headroom to 2.2 V

* ----------------------------------------------------------------------------
* Start-up sense leg, 1:4
* ----------------------------------------------------------------------------
XPMs  xs  ref vdd vdd     sg13_hv_pmos w=4.75u l=19u $ quarter of a core leg
XPCs  bias_su vbc xs vdd  sg13_hv_pmos w=4.75u l=4u  $ cascode

* ----------------------------------------------------------------------------
* Buffer reference leg, 1:4 wide and 1:10 high gain
* ----------------------------------------------------------------------------
* Five units of 1/20. Units 3 to 5 are cut off by series switches in the
* high-gain range, where the core current is 2.5 times higher.
XPBa  xb  ref vdd vdd     sg13_hv_pmos w=1u l=20u    $ unit 1/20, always on
XPBb  xb  ref vdd vdd     sg13_hv_pmos w=1u l=20u    $ unit 1/20, always on
XPBc  xb3 ref vdd vdd     sg13_hv_pmos w=1u l=20u    $ unit 1/20, wide only
XPBd  xb4 ref vdd vdd     sg13_hv_pmos w=1u l=20u    $ unit 1/20, wide only
XPBe  xb5 ref vdd vdd     sg13_hv_pmos w=1u l=20u    $ unit 1/20, wide only
XPSc  xb  sel_high xb3 vdd sg13_hv_pmos w=2u l=0.5u  $ switch, 2 mV drop
XPSd  xb  sel_high xb4 vdd sg13_hv_pmos w=2u l=0.5u  $ switch
XPSe  xb  sel_high xb5 vdd sg13_hv_pmos w=2u l=0.5u  $ switch
XPCb  bias_buf vbc xb vdd sg13_hv_pmos w=4.75u l=4u  $ cascode

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* NB copies a quarter of N1's current from g12, so the bias needs no leg of
* its own from the mirror. PB runs at a high current density so that VBC
* sits one saturation voltage below the main devices' drains.
XNB   vbc g12 vss vss     sg13_hv_nmos w=120u l=1.5u ng=6 $ N1/4 in weak inversion
XPB   vbc vbc vdd vdd     sg13_hv_pmos w=1u l=14u    $ 16 times the main density

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_ref  ref vss 30f   $ estimated wire load, gate line
Cw_vbc  vbc vss 20f   $ estimated wire load

.ends mirror_bank
