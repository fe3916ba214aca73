* ----------------------------------------------------------------------------
* stride_ota_out.spice   common-source second stage
* ----------------------------------------------------------------------------
* M6 is narrow and long, in strong inversion, so that its Vgs holds o1 above
* 0.3 V at ff_hot, where the sink and the common-gate device of the first
* stage need 4 UT each. A short device would do the same through its higher
* threshold, but its intrinsic gain is near 16.

.subckt stride_ota_out vdd vss o1 pb pc out

XM6   out o1  vss vss sg13_lv_nmos w=0.15u l=3u    ; 460 nA, o1 near 0.35 V at ff_hot
XM7   s7  pb  vdd vdd sg13_lv_pmos w=92u  l=2u ng=46 ; 46 fingers of the 10 nA device
XM8   out pc  s7  vdd sg13_lv_pmos w=20u  l=0.5u ng=4 ; load cascode

.ends stride_ota_out
