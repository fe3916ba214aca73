* ----------------------------------------------------------------------------
* stride_ota.spice   two-stage OTA with hybrid compensation
* ----------------------------------------------------------------------------

.subckt stride_ota vdd vss inp inn pb pc nc out

Xin   vdd vss inp inn pb nc x o1 stride_ota_in
Xout  vdd vss o1 pb pc out stride_ota_out

* compensation, Cc from out to the common-gate source
XCc   out x  cap_cmim w=50u l=50u                   ; 3.75 pF plus perimeter

.ends stride_ota
