* ----------------------------------------------------------------------------
* ota_probes.inc   saturation probes of the channel's OTA
* ----------------------------------------------------------------------------
* The extracted OTA names its devices by finger, so the benches read Vdsat
* from copies of the margin devices instead. E sources copy every terminal
* voltage from the channel, so the copies draw nothing from it. Sizes follow
* stride_ota. A copy draws its own mismatch, which moves Vdsat by well under
* a millivolt in weak inversion.

Epvdd  p_vdd  0  vdd            0  1
Epta   p_ta   0  xdut.xota.ta   0  1
Eptb   p_tb   0  xdut.xota.tb   0  1
Eptc   p_tc   0  xdut.xota.tc   0  1
Eppb   p_pb   0  xdut.pb        0  1
Eppc   p_pc   0  xdut.pc        0  1
Epnc   p_nc   0  xdut.nc        0  1
Epd1   p_d1   0  xdut.xota.d1   0  1
Epx    p_x    0  xdut.xota.x    0  1
Epo1   p_o1   0  xdut.xota.o1   0  1
Eps7   p_s7   0  xdut.xota.s7   0  1
Epout  p_out  0  out            0  1

XPta   p_ta   p_pb  p_vdd  p_vdd  sg13_lv_pmos  w=10u   l=2u  ng=5
XPtb   p_tb   p_pb  p_vdd  p_vdd  sg13_lv_pmos  w=10u   l=2u  ng=5
XPtc   p_tc   p_pb  p_vdd  p_vdd  sg13_lv_pmos  w=10u   l=2u  ng=5
XP3    p_d1   p_d1  0      0      sg13_lv_nmos  w=1u    l=8u
XP4    p_x    p_d1  0      0      sg13_lv_nmos  w=1u    l=8u
XPcg   p_o1   p_nc  p_x    0      sg13_lv_nmos  w=2u    l=1u
XP6    p_out  p_o1  0      0      sg13_lv_nmos  w=0.15u l=3u
XP7    p_s7   p_pb  p_vdd  p_vdd  sg13_lv_pmos  w=92u   l=2u  ng=46
XP8    p_out  p_pc  p_s7   p_vdd  sg13_lv_pmos  w=20u   l=0.5u ng=4
