* clock bridge: the calibrator's cosim shell clocked through a bridge model, with slow clock edges
.param vdig=1.2
.include cosim.spice

* 60 ns edges put many time points inside any band of the bridge
vclk clk 0 pulse 0 {vdig} 1u 60n 60n 190n 500n
vrst rst_n 0 pwl 0 0 1.2u 0 1.21u {vdig}
ven en 0 pwl 0 0 1.2u 0 1.21u {vdig}
vlong long 0 0
vraw bit_raw 0 {vdig}

aclk [clk] [dclk] @CLOCK@
aadc [rst_n en long bit_raw] [drst den dlong draw] tanseed_to_logic
acal [dclk drst den dlong draw] [dbit ddone drange dc3 dc2 dc1 dc0 dstb dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0] tanseed_calibrator
adac [ddone dstb dn4 dn3 dn2 dn1 dn0] [done strobe n4 n3 n2 n1 n0] tanseed_to_analog
rdone done 0 1meg
rstrobe strobe 0 1meg
rn4 n4 0 1meg
rn3 n3 0 1meg
rn2 n2 0 1meg
rn1 n1 0 1meg
rn0 n0 0 1meg

.control
tran 1n 42u 0 2n
set wr_singlescale
set wr_vecnames
wrdata clock_bridge.txt v(clk) v(strobe) v(done) v(n4) v(n3) v(n2) v(n1) v(n0)
.endc
.end
