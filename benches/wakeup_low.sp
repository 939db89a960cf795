wakeup_low: wake-up at the bottom of the output range, the output settling to 0.3 V
* 0.5 V common mode, so the 0.1 % band is 0.3 mV at the output (3 uV at the input); en just after
* the clk edge at 120 us, as in the wakeup bench. make wakeup-range moves vcm and vout.
.param t_en=120.2u vcm=0.5 vout=0.3 vin={(vout-vcm)/100}
.include wakeup_run.spice
