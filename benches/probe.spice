.subckt probe vss code=15 vt=0 trim=8

* SUPPLIES AND REFERENCE
Vsup vdd vss {vdd}
Vsupd vddd vss {vddd}
Vsupa vdda vss {vdd}
* the reference comes from outside the macro, so it has a supply of its own
Vsupr vref vss {vdd}
Iref vref iref 100u
Ven en_s vss {vddd}
Ren en_s en 1k
Rcl clamp vss 1k

* BAND CODE AND VTUNE
Vb0 b0_s vss {vddd * (code % 2)}
Vb1 b1_s vss {vddd * (floor(code / 2) % 2)}
Vb2 b2_s vss {vddd * (floor(code / 4) % 2)}
Vb3 b3_s vss {vddd * (floor(code / 8) % 2)}
Rb0 b0_s b0 1k
Rb1 b1_s b1 1k
Rb2 b2_s b2 1k
Rb3 b3_s b3 1k
Vvt vt_s vss {vt}
Rvt vt_s vtune 10k
Cvt vtune vss 20p

* TRIM
Vt0 t0_s vss {vddd * (trim % 2)}
Vt1 t1_s vss {vddd * (floor(trim / 2) % 2)}
Vt2 t2_s vss {vddd * (floor(trim / 4) % 2)}
Vt3 t3_s vss {vddd * (floor(trim / 8) % 2)}
Rt0 t0_s t0 1k
Rt1 t1_s t1 1k
Rt2 t2_s t2 1k
Rt3 t3_s t3 1k
Xbias iref en clamp t0 t1 t2 t3 vtg vbp vvar ibuf vdd vss bias

* PAIR ALONE
* 1 H holds both sides at one DC level, as the coil does, and is open at f0. The pair's probe keeps
* 1 F, since its short-circuit noise is also read at 10 kHz.
Xpa tpa tna vtg vbp vdda vss pair
Lbig tpa tna 1
Vpa sa vss dc 0 ac 0.5
Vna sna vss dc 0 ac 0.5 180
Cpa sa tpa 1
Cna sna tna 1
* half the difference of the two short-circuit currents, for .noise
Hsp nsp vss Vpa 0.5
Hsn nsense nsp Vna -0.5

* COIL ALONE
Xca tca tnca cta coil
Rca cta vss 1g
Vpc sc vss dc 0 ac 0.5
Vnc snc vss dc 0 ac 0.5 180
Cpc sc tca 1n
Cnc snc tnca 1n

* WHOLE TANK WITH PAIR
Xcore tp tn vtg vbp vtune vvar b0 b1 b2 b3 clamp vdd vddd vss core
Xcoil tp tn ct coil
Xbuf tp tn outp outn ibuf en vdd vddd vss buffer
* the run to the buffer's input, as in the macro
Xwbp tp vss cparasitic c=11f
Xwbn tn vss cparasitic c=11f
* the divider's latches have no DC operating point, so 30 fF stands for its input here
* (its 150 fF coupling MIM in series with the input inverter's gates)
Cdiv outp vss 30f
Cop outp vss 50f
Con outn vss 50f
Vpb sb vss dc 0 ac 0.5
Vnb snb vss dc 0 ac 0.5 180
* Coupling of 1 nF here and at the coil: with 1 F in all three probes the AC solution at code 0 jumped
* from point to point in mismatch samples. Each admittance is read from the source currents and the node
* voltages, so the coupling value does not enter it.
Cpb sb tp 1n
Cnb snb tn 1n
.ends probe
