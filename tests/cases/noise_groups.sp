Noise contributors with long hierarchical names
* A 10k/10k divider feeds an ideal gain of 10, and the output is taken
* through a 1k/1k divider, so the gain from Vs to out is 2.5. By hand the
* input-referred density of each divider resistor is sqrt(4kT 10k) and
* that of each output resistor 0.2 sqrt(4kT 1k).

* ---- Cells ----------------------------------------------------------------
.subckt divider top mid
Rtop     top  mid  10k
Rbottom  mid  0    10k
.ends

.subckt stage in out
Xdivider in    mid  divider
Eamp     drive 0    mid  0  10
Rseries  drive out  1k
Rshunt   out   0    1k
.ends

* ---- Bench ----------------------------------------------------------------
Vs    in   0    DC 0 AC 1
Xdut  in   out  stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) Vs dec 10 1 10k 1
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum onoise_r.xdut.xdivider.rtop onoise_r.xdut.xdivider.rbottom onoise_r.xdut.rseries onoise_r.xdut.rshunt
quit 0
.endc
.end
