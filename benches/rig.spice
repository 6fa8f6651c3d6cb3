* The clamp parameter is named clamped: numparam puts a parameter's value in place of its name in the
* instance lines below, and the macro holds a subcircuit called clamp.
.subckt rig vss code=7 vt=0.6 dvdd=0 enable=1 trim=8 level=0 clamped=0

* SUPPLIES AND REFERENCE
Vsup vdd vss {vdd + dvdd}
Vsupd vddd vss {vddd}
* the reference comes from outside the macro, so it has a supply of its own
Vsupr vref vss {vdd}
Iref vref iref 100u

* CONTROLS
* logic inputs through 1 kOhm, as from a standard cell
Ven en_s vss {vddd * enable}
Ren en_s en 1k
Vcl clamp_s vss {vddd * clamped}
Rcl clamp_s clamp 1k
Vb0 b0_s vss {vddd * (code % 2)}
Vb1 b1_s vss {vddd * (floor(code / 2) % 2)}
Vb2 b2_s vss {vddd * (floor(code / 4) % 2)}
Vb3 b3_s vss {vddd * (floor(code / 8) % 2)}
Rb0 b0_s b0 1k
Rb1 b1_s b1 1k
Rb2 b2_s b2 1k
Rb3 b3_s b3 1k
Vlv level_s vss {vddd * level}
Rlv level_s level 1k
Vt0 t0_s vss {vddd * (trim % 2)}
Vt1 t1_s vss {vddd * (floor(trim / 2) % 2)}
Vt2 t2_s vss {vddd * (floor(trim / 4) % 2)}
Vt3 t3_s vss {vddd * (floor(trim / 8) % 2)}
Rt0 t0_s t0 1k
Rt1 t1_s t1 1k
Rt2 t2_s t2 1k
Rt3 t3_s t3 1k

* LOOP FILTER
* the drive is released while clamp is high, as the PLL holds its charge pump off then
Vvt vt_s vss {vt}
Rvt vt_s vtune {clamped > 0.5 ? 1e12 : 1e4}
Cvt vtune vss 20p

Xdut vdd vddd vss iref vtune en clamp level b0 b1 b2 b3 t0 t1 t2 t3 outp outn div puttank

* LOADS
Cop outp vss 50f
Con outn vss 50f
Cdiv div vss 20f
.ends rig
