Heltra comparator bench: decision time, offset, supply current, device voltages
* Two comparators, one at each calibration common mode: INN = VDRV/4 (step 1,
* 0.2175 V) and INN = VDRV/2 (step 2 and readiness, 0.435 V). Inputs through
* 2.4 kohm, the Thevenin resistance of the replica's VDRV/4 tap (3/4 of one
* 3.25 kohm divider unit). OUT loaded by an lv inverter (the logic's input
* buffer). EN from a PWL through a kit inverter; BP from a diode-connected
* sg13_hv_pmos w=2u l=2u carrying a 10 uA bench sink.
* Sequence (INP relative to INN): 0-1 us off; 1 us on at -3 mV; 3 us +3 mV;
* 4 us -3 mV; 5 us -100 mV; 6 us +3 mV; 7 us +100 mV; 8 us -3 mV;
* 9-19 us ramp -5 mV to +5 mV; 19-29 us ramp back (offset from both trips).
* Figures: t_dec_ns (worst of the +-3 mV steps from -+3 mV), t_rec_ns (worst
* +-3 mV decision after 100 mV the other way), offset_mv (worst of the two
* common modes), i_vdda_ua, i_vdd_ua and i_vdrv_ua (one comparator on),
* i_off_na (all three rails, off), p1_off_v (the power-down node P1 while off),
* pbv_on_v (the lv load's gate bias while on),
* vlv_gate_max (largest lv gate voltage in the comparators), vhv_max (largest
* voltage across two terminals of the hv devices that can see the most).
* VDRV (the lv stages' rail) is a source at vdrv_nom, as the regulator holds it.
* A fourth comparator runs the step-2 sequence at VDDA = vdda_low (1.8 V, below
* the 2.3-2.4 V at which readiness can first pass on a slow VDDA ramp, the
* ready bench's window foot) with its own bias diode on that rail:
* t_dec_low_ns, t_rec_low_ns, i_vdda_low_ua (the speed that readiness relies on
* at the bottom of a slow VDDA ramp; the design review, R5-2).
.include ../analog/comparator.sp
.include vdrv_nom.inc

.param vn1={vdrv_nom/4} vn2={vdrv_nom/2} vdda_low=1.8

VDDA1 vdda1 0 {vdda}
VDDA2 vdda2 0 {vdda}
VDD1  vdd1  0 {vdd}
VDD2  vdd2  0 {vdd}
VDRV1 vdrv1 0 {vdrv_nom}
VDRV2 vdrv2 0 {vdrv_nom}
VDRVB vdrvb 0 {vdrv_nom}
VDRV4 vdrv4 0 {vdrv_nom}
VDDA4 vdda4 0 {vdda_low}
VDDA4B vdda4b 0 {vdda_low}
VDD4  vdd4  0 {vdd}
VDDB  vddb  0 {vdd}
VDDAB vddab 0 {vdda}

* bias: diode-connected reference device with a 10 uA bench sink
XMB  bp bp vddab vddab sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
IB   bp 0 10u
* the low-VDDA copy's own reference diode and sink
XMB4 bp4 bp4 vdda4b vdda4b sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
IB4  bp4 0 10u

* EN: PWL (inverted) through a kit inverter
VENS ens 0 PWL(0 {vdd} 1u {vdd} 1.05u 0)
RENS ens ensr 200
XMEN en ensr 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEP en ensr vddb vddb sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* inputs: 1 ns steps, then slow ramps, through 2.4 kohm
.param d3=0.003 d100=0.1 d5=0.005
VP1 vp1 0 PWL(0 {vn1-d3} 3u {vn1-d3} 3.001u {vn1+d3} 4u {vn1+d3} 4.001u {vn1-d3}
+ 5u {vn1-d3} 5.001u {vn1-d100} 6u {vn1-d100} 6.001u {vn1+d3} 7u {vn1+d3} 7.001u {vn1+d100}
+ 8u {vn1+d100} 8.001u {vn1-d3} 9u {vn1-d5} 19u {vn1+d5} 29u {vn1-d5} 30u {vn1-d5})
VN1 vnn1 0 {vn1}
RP1 vp1 inp1 2.4k
RN1 vnn1 inn1 2.4k
VP2 vp2 0 PWL(0 {vn2-d3} 3u {vn2-d3} 3.001u {vn2+d3} 4u {vn2+d3} 4.001u {vn2-d3}
+ 5u {vn2-d3} 5.001u {vn2-d100} 6u {vn2-d100} 6.001u {vn2+d3} 7u {vn2+d3} 7.001u {vn2+d100}
+ 8u {vn2+d100} 8.001u {vn2-d3} 9u {vn2-d5} 19u {vn2+d5} 29u {vn2-d5} 30u {vn2-d5})
VN2 vnn2 0 {vn2}
RP2 vp2 inp2 2.4k
RN2 vnn2 inn2 2.4k

XC1 inp1 inn1 en out1 vdda1 vdd1 vdrv1 0 bp comparator
* third copy, always on at INP = INN = 0.218 V, for .noise only
XME3N en3 0 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME3P en3 0 vddb vddb sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VP3 vp3 0 {vn1} ac 1
RP3 vp3 inp3 2.4k
RN3 vnn1 inn3 2.4k
XC3 inp3 inn3 en3 out3 vddab vddb vdrvb 0 bp comparator
XC2 inp2 inn2 en out2 vdda2 vdd2 vdrv2 0 bp comparator
* low-VDDA copy: the step-2 inputs through their own 2.4 kohm
RP4 vp2 inp4 2.4k
RN4 vnn2 inn4 2.4k
XC4 inp4 inn4 en out4 vdda4 vdd4 vdrv4 0 bp4 comparator

* load: the logic's input inverter
XML1N o1b out1 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML1P o1b out1 vddb vddb sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML2N o2b out2 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML2P o2b out2 vddb vddb sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML4N o4b out4 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML4P o4b out4 vddb vddb sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u




* decision times from each input step (the source steps at the listed time)
.meas tran tu1  trig at=3.0005u targ v(out1) val='vdd/2' rise=1 td=3u
.meas tran td1  trig at=4.0005u targ v(out1) val='vdd/2' fall=1 td=4u
.meas tran tr1  trig at=6.0005u targ v(out1) val='vdd/2' rise=1 td=6u
.meas tran tf1  trig at=8.0005u targ v(out1) val='vdd/2' fall=1 td=8u
.meas tran tu2  trig at=3.0005u targ v(out2) val='vdd/2' rise=1 td=3u
.meas tran td2  trig at=4.0005u targ v(out2) val='vdd/2' fall=1 td=4u
.meas tran tr2  trig at=6.0005u targ v(out2) val='vdd/2' rise=1 td=6u
.meas tran tf2  trig at=8.0005u targ v(out2) val='vdd/2' fall=1 td=8u
.meas tran t_dec_ns param='1e9*max(max(tu1,td1),max(tu2,td2))'
.meas tran t_rec_ns param='1e9*max(max(tr1,tf1),max(tr2,tf2))'
* the same at VDDA = vdda_low (step-2 common mode)
.meas tran tu4  trig at=3.0005u targ v(out4) val='vdd/2' rise=1 td=3u
.meas tran td4  trig at=4.0005u targ v(out4) val='vdd/2' fall=1 td=4u
.meas tran tr4  trig at=6.0005u targ v(out4) val='vdd/2' rise=1 td=6u
.meas tran tf4  trig at=8.0005u targ v(out4) val='vdd/2' fall=1 td=8u
.meas tran t_dec_low_ns param='1e9*max(tu4,td4)'
.meas tran t_rec_low_ns param='1e9*max(tr4,tf4)'

* offset: input at the trip points of the slow ramps, both directions
.meas tran up1 find v(inp1) when v(out1)='vdd/2' rise=1 td=9u
.meas tran dn1 find v(inp1) when v(out1)='vdd/2' fall=1 td=19u
.meas tran up2 find v(inp2) when v(out2)='vdd/2' rise=1 td=9u
.meas tran dn2 find v(inp2) when v(out2)='vdd/2' fall=1 td=19u
.meas tran offset1_mv param='1e3*((up1+dn1)/2-vn1)'
.meas tran offset2_mv param='1e3*((up2+dn2)/2-vn2)'
.meas tran offset_mv param='abs(offset1_mv) > abs(offset2_mv) ? offset1_mv : offset2_mv'

* supply currents: on (2-3 us), off (0.5-1 us)
.meas tran ia1 avg i(VDDA1) from=2u to=3u
.meas tran iv1 avg i(VDD1) from=2u to=3u
.meas tran ia2 avg i(VDDA2) from=2u to=3u
.meas tran iv2 avg i(VDD2) from=2u to=3u
.meas tran ir1 avg i(VDRV1) from=2u to=3u
.meas tran ir2 avg i(VDRV2) from=2u to=3u
.meas tran io1 avg i(VDDA1) from=0.5u to=1u
.meas tran io2 avg i(VDD1) from=0.5u to=1u
.meas tran io3 avg i(VDRV1) from=0.5u to=1u
.meas tran i_vdda_ua param='-1e6*min(ia1,ia2)'
.meas tran i_vdd_ua param='-1e6*min(iv1,iv2)'
.meas tran i_vdrv_ua param='-1e6*min(ir1,ir2)'
.meas tran ia4 avg i(VDDA4) from=2u to=3u
.meas tran i_off_na param='-1e9*(io1+io2+io3)'
.meas tran i_vdda_low_ua param='-1e6*ia4'
.meas tran p1_off_v avg v(xc1.p1) from=0.5u to=1u
.meas tran pbv_on_v avg v(xc1.pbv) from=2u to=3u

* largest lv gate voltage in either comparator: the lv gates are X2, X3 (the
* inverters) and PBV (the load), all on VDRV; their other terminals are on
* VDRV or VSS, so the gate's largest excursion from either rail
.meas tran g1 max v(xc1.x2)
.meas tran g2 max v(xc1.x3)
.meas tran g3 max v(xc1.pbv)
.meas tran g4 max v(xc2.x2)
.meas tran g5 max v(xc2.x3)
.meas tran g6 max v(xc2.pbv)
.meas tran g7 min v(xc1.x2)
.meas tran g8 min v(xc1.x3)
.meas tran g9 min v(xc2.x2)
.meas tran g10 min v(xc2.x3)
.meas tran vlv_gate_max param='max(max(max(g1,g2),max(g3,g4)),max(max(g5,g6),vdrv_nom-min(min(g7,g8),min(g9,g10))))'

* (measurement only: behavioural difference probes, no load on the circuit)
Bh1 sh1 0 V='v(vdda1)-v(xc1.ctl)'
Bh2 sh2 0 V='v(xc1.va)-v(xc1.tc)'
Bh3 sh3 0 V='v(xc1.va)-v(xc1.bc)'
Bh4 sh4 0 V='v(xc1.p1)-v(xc1.p2)'
Bh6 sh6 0 V='v(xc1.tail)-v(xc1.out1)'
Bh8 sh8 0 V='v(xc1.tail)-v(inp1)'
Bh9 sh9 0 V='v(vdda2)-v(xc2.ctl)'
Bh10 sh10 0 V='v(xc1.tc)-v(xc1.tail)'
Bh11 sh11 0 V='v(xc1.bc)-v(xc1.nbv)'
Bh12 sh12 0 V='v(xc2.p1)-v(xc2.p2)'
Bh13 sh13 0 V='v(xc1.p1)-v(vdd1)'
Bh15 sh15 0 V='v(xc1.ctl)-v(xc1.p1)'
* hv devices with the largest spans: switch VSG, CTL pull-up VSD, tail VSD,
* bias-branch VSD, cascode VDS, EN device VDS, pair VSD, mirror VDS; P1 to VSS
* (the bulk of the hv NMOS on it: the cascode XMNC and the off-state clamps'
* gates; the bleed XMBL's drain to its well); CTL to P1 (the diode XMPD)
.meas tran h1 max v(sh1)
.meas tran h2 max v(sh2)
.meas tran h3 max v(sh3)
.meas tran h4 max v(sh4)
.meas tran h5 max v(xc1.p2)
.meas tran h6 max v(sh6)
.meas tran h7 max v(xc1.out1)
.meas tran h8 max v(sh8)
.meas tran h9 max v(sh9)
.meas tran h10 max v(sh10)
.meas tran h11 max v(sh11)
.meas tran h12 max v(sh12)
.meas tran h13 max v(sh13)
.meas tran h14 max v(xc1.p1)
.meas tran h15 max v(sh15)
.meas tran vhv_max param='max(max(max(max(h1,h2),max(h3,h4)),max(max(h5,h6),max(h7,h8))),max(max(max(h9,h10),max(h11,max(h12,h13))),max(h14,h15)))'

* (the noise run comes first and the deck quits after the transient: ngspice
* re-evaluates .meas after each analysis in a .control block)
* input-referred noise (an estimate from .noise: ngspice devices are silent in
* transient): the first stage's integrated output noise, 10 kHz to 10 GHz, over
* its low-frequency gain; flicker below 10 kHz is slower than the straight and
* swapped runs and cancels with the offset
.control
noise v(xc3.out1) VP3 dec 10 10k 10G
setplot noise1
let g1 = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let noise_uv = 1e6*onoise_total/noise1.g1
let gain1_db = 20*log10(noise1.g1)
print noise_uv gain1_db
delete all
save v(out1) v(out2) v(inp1) v(inp2) v(en) i(VDDA1) i(VDD1) i(VDDA2) i(VDD2)
save i(VDRV1) i(VDRV2) v(out4) i(VDDA4)
save v(xc1.x2) v(xc1.x3) v(xc1.pbv)
save v(xc2.x2) v(xc2.x3) v(xc2.pbv)
save v(xc1.p2) v(xc1.p1) v(xc1.ctl) v(xc1.out1) v(sh1) v(sh2) v(sh3) v(sh4) v(sh6) v(sh8) v(sh9) v(sh10) v(sh11) v(sh12) v(sh13) v(sh15)
tran 0.5n 30u 0 5n
quit
.endc
.end
