* ----------------------------------------------------------------------------
* stride_chop_channel.spice   chopped biopotential channel
* ----------------------------------------------------------------------------
* The clock controller and its phase driver run the choppers of
* stride_chop_core, and the overload comparator on out restarts the settle
* count after an electrode step.

.subckt stride_chop_channel vdd vss inp inn iref clk rst_n out ref

Xcore  vdd vss inp inn iref p1 p1b p2 p2b settle out out ref pb  stride_chop_core
Xctrl  vdd vss clk rst_n ovld chop settle               stride_chop_ctrl
Xdrv   vdd vss chop p1 p1b p2 p2b                       stride_clkdrv
Xovld  vdd vss out pb ovld                              stride_ovld

.ends stride_chop_channel
