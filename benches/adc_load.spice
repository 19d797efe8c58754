* ============================================================================
* adc_load.spice   ADC sampling switch and 2 pF sampling capacitor
* ============================================================================
* The switch is held closed, which is the tracking phase of the ADC.

.subckt adc_load vout vdd vss

XSWN  vout vdd smp vss   sg13_hv_nmos w=2u l=0.45u   $ sampling switch
XSWP  vout vss smp vdd   sg13_hv_pmos w=4u l=0.45u   $ sampling switch
XCS   smp  vss           cap_cmim w=36.5u l=36.5u    $ 2.0 pF at 1.5 fF/um2
Cw    vout vss 50f                                    $ estimated route to the ADC

.ends adc_load
