* ----------------------------------------------------------------------------
* stride_channel.spice   capacitively coupled biopotential channel
* ----------------------------------------------------------------------------
* The reference reaches the OTA only through the non-inverting network, so
* its noise is divided by the closed-loop gain. ref is brought out for a
* pseudo-differential ADC and must see no more than a sampling capacitor.

.subckt stride_channel vdd vss inp inn iref out ref

* bias and reference
Xbias vdd vss iref pb pc nc isnk isrc stride_bias
Xprb  vdd vss ref isnk isrc bp bn     stride_prbias
Xref  vdd vss ref                     stride_ref

* input and feedback networks, identical on both inputs
Xfbn  inn gn out vdd vss bp bn        stride_fb
Xfbp  inp gp ref vdd vss bp bn        stride_fb

* amplifier
Xota  vdd vss gp gn pb pc nc out      stride_ota

.ends stride_channel
