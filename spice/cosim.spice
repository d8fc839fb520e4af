* tanseed cosim: bridges and the calibrator's d_cosim model

* the output delay is the calibrator's clock-to-output time, so that d_cosim schedules
* each output change instead of cutting the analog step short, which it can't take back
.model tanseed_calibrator d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/calibrator_cosim.vvp"] delay=1n

* one threshold on the clock: a band between in_low and in_high passes the unknown
* state, and Icarus takes both 0 to x and x to 1 as a rising edge
.model tanseed_clock_to_logic adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=10p fall_delay=10p

* data keeps its band, so that a sample taken inside it reaches the logic as unknown
.model tanseed_to_logic adc_bridge in_low={0.4*vdig} in_high={0.6*vdig} rise_delay=10p fall_delay=10p
.model tanseed_to_analog dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} input_load=1f t_rise=500p t_fall=500p
