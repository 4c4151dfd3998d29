* fromb_ctrl through d_cosim: reset, then a write of code 01 at 2 MHz, fc_sel back at 00 after it

vclk clk 0 pulse(0 1.2 0 1n 1n 249n 500n)
vrst rst_n 0 pwl(0 0 1.003u 0 1.004u 1.2)
vload fc_load 0 pwl(0 0 5.003u 0 5.004u 1.2 5.053u 1.2 5.054u 0)
vsel0 sel0 0 pwl(0 0 4.98u 0 4.981u 1.2 5.103u 1.2 5.104u 0)
vsel1 sel1 0 0

* d_cosim takes the first node of a vector as its most significant bit
ain [sel1 sel0 fc_load rst_n clk] [dsel1 dsel0 dload drst dclk] bridge_in
.model bridge_in adc_bridge(in_low=0.4 in_high=0.8)
actrl [dsel1 dsel0 dload drst dclk] [dready dpark1 dpark0 djoin1 djoin0] control
.model control d_cosim simulation="build/cosim/fromb_ctrl_cosim.so"
aout [dready dpark1 dpark0 djoin1 djoin0] [ready park1 park0 join1 join0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.2 t_rise=1n t_fall=1n)

.control
tran 10n 137u
foreach at 4u 8.25u 8.75u 9.25u 135.75u 136.25u
  meas tran at_join0 find v(join0) at=$at
  meas tran at_join1 find v(join1) at=$at
  meas tran at_park0 find v(park0) at=$at
  meas tran at_park1 find v(park1) at=$at
  meas tran at_ready find v(ready) at=$at
  echo "at $at: join $&at_join1 $&at_join0 park $&at_park1 $&at_park0 ready $&at_ready"
end
.endc
.end
