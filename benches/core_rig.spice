.subckt core_rig vss code=7 vt=0.6 trim=8

* SUPPLIES AND REFERENCE
Vsup vdd vss {vdd}
Vsupd vddd vss {vddd}
Vsupr vref vss {vdd}
Iref vref iref 100u

* CONTROLS
Ven en_s vss {vddd}
Ren en_s en 1k
Vcl clamp_s vss 0
Rcl clamp_s clamp 1k
Vb0 b0_s vss {vddd * (code % 2)}
Vb1 b1_s vss {vddd * (floor(code / 2) % 2)}
Vb2 b2_s vss {vddd * (floor(code / 4) % 2)}
Vb3 b3_s vss {vddd * (floor(code / 8) % 2)}
Rb0 b0_s b0 1k
Rb1 b1_s b1 1k
Rb2 b2_s b2 1k
Rb3 b3_s b3 1k
Rlv level vss 1k
Vt0 t0_s vss {vddd * (trim % 2)}
Vt1 t1_s vss {vddd * (floor(trim / 2) % 2)}
Vt2 t2_s vss {vddd * (floor(trim / 4) % 2)}
Vt3 t3_s vss {vddd * (floor(trim / 8) % 2)}
Rt0 t0_s t0 1k
Rt1 t1_s t1 1k
Rt2 t2_s t2 1k
Rt3 t3_s t3 1k

* LOOP FILTER
Vvt vt_s vss {vt}
Rvt vt_s vtune 10k
Cvt vtune vss 20p

* CORE AND BUFFER
Xcore tp tn vtg vbp vtune vvar b0 b1 b2 b3 clamp vdd vddd vss core
Xcoil tp tn ct coil
Xbias iref en clamp t0 t1 t2 t3 vtg vbp vvar ibuf vdd vss bias
Xbuffer tp tn outp outn ibuf en vdd vddd vss buffer
* the run to the buffer's input, as in the macro
Xwbp tp vss cparasitic c=11f
Xwbn tn vss cparasitic c=11f
Xclamp clamp level vtune vdd vddd vss clamp

* LOADS
* the divider's input stage, as on outn, stands in for the divider: its later stages do not reach the tank
Xdivin outp en vddd vss buffer_dummy
Xwo outp vss cparasitic c=10f
Cop outp vss 50f
Con outn vss 50f
.ends core_rig
