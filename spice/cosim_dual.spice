* tanseed dual cosim: the dual calibrator's d_cosim model, beside the bridges of cosim.spice

* the output delay is the logic's clock-to-output time, as for the one-channel model
.model tanseed_dual_calibrator d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/calibrator_dual_cosim.vvp"] delay=1n
