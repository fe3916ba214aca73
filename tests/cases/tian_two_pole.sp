Tian probe check on a two-pole loop of ideal controlled sources
* Both loops have a DC loop gain of 1000 (60 dB) with poles at 100 Hz
* and 100 kHz (R2 parallel to Rin is 10k). By hand the unity crossing is
* 78.6 kHz and the phase margin 51.9 degrees. Loop a has the probe node
* on the amplifier input, loop b on the return side.

* ---- Loop a ---------------------------------------------------------------
Rina   xa   0    20k
G1a    n1a  0    xa   0    1m
R1a    n1a  0    100k
C1a    n1a  0    15.9155n
G2a    0    ra   n1a  0    1m
R2a    ra   0    20k
C2a    ra   0    159.155p
Vpa    xa   ra   DC 0 AC 1
Ipa    0    xa   DC 0 AC 0

* ---- Loop b ---------------------------------------------------------------
Rinb   ib   0    20k
G1b    n1b  0    ib   0    1m
R1b    n1b  0    100k
C1b    n1b  0    15.9155n
G2b    0    xb   n1b  0    1m
R2b    xb   0    20k
C2b    xb   0    159.155p
Vpb    xb   ib   DC 0 AC 1
Ipb    0    xb   DC 0 AC 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 20 1 100meg

* current injection
alter @Vpa[acmag] = 0
alter @Vpb[acmag] = 0
alter @Ipa[acmag] = 1
alter @Ipb[acmag] = 1
ac dec 20 1 100meg

wrdata tian_a.dat ac1.v(xa) ac1.i(Vpa) ac2.v(xa) ac2.i(Vpa)
wrdata tian_b.dat ac1.v(xb) ac1.i(Vpb) ac2.v(xb) ac2.i(Vpb)
quit 0
.endc
.end
