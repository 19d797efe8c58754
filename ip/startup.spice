* ============================================================================
* startup.spice   start-up of the PTAT core
* ============================================================================
* While the mirror's sense leg carries no current, kill is pulled high and
* two followers inject into g12 and VTD. Once the core runs, the sense
* current pulls kill to VSS and both followers are cut off.

.subckt startup bias_su g12 vtd vdd vss

* ----------------------------------------------------------------------------
* Sense
* ----------------------------------------------------------------------------
XNS1  bias_su bias_su vss vss  sg13_hv_nmos w=2u l=4u    $ sense diode, quarter core current
XNS2  kill    bias_su vss vss  sg13_hv_nmos w=8u l=4u    $ 4x sense, sinks about 0.8 uA

* Two long devices in series keep the pull-up near 50 nA at 3.6 V.
XPU1  pu1  vss vdd  vdd        sg13_hv_pmos w=0.3u l=100u $ weak pull-up
XPU2  kill vss pu1  vdd        sg13_hv_pmos w=0.3u l=100u $ weak pull-up

* ----------------------------------------------------------------------------
* Injectors
* ----------------------------------------------------------------------------
XNI1  vdd kill g12 vss         sg13_hv_nmos w=1u l=2u    $ about 10 uA into N1 at start
XNI2  vdd kill vtd vss         sg13_hv_nmos w=1u l=2u    $ about 10 uA into M1 and N4

Cw_kill kill vss 10f   $ estimated wire load

.ends startup
