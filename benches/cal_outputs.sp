* cal_outputs: the cal bench's output side, in its sweep run only (benches/cal.py
* places it after cal_circuit.sp, so its devices come after every device of the
* calibration run). Bench elements: the termination and pads, and the data and
* main-enable drivers, sources into inverters of kit devices.

* ---- line: 100 ohm differential termination, 0.5 pF on each pad ----
RT   txp txn 100
CPP  txp 0 0.5p
CPN  txn 0 0.5p

* ---- data and main enables: bench sources (inverted) into kit inverters ----
* DIN: 4/8 um, the top bench's data driver. ENP/ENN: 2/4 um, an output buffer's
* last stage (heltra_io_buf), for the enable inputs of the two predrivers
* (~25 fF of gate on group 0). A source at VDD makes its net low.
* The sweeps are one DC transfer curve of the index source VIDX, so each
* inverter's input is a bench source computed from the index n:
*   n = -1        every leg off (the first point: the same-sample check)
*   n = 0..127    data 1 for n < 64, else data 0; within each half, n mod 64
*                 below 32 sweeps the pull-up code (cu = n mod 32, cd =
*                 code_n), else the pull-down code (cd = n mod 32, cu = code_p)
* code_p, code_n: the calibrated codes (cal.py writes them as parameters).
* Group 0 (the 16-leg base) is on for n >= 0; group k takes the code's bit
* k-1. bit(x, w): the bit of weight w of x >= 0.
.func bit(x, w) {floor((x + 0.25)/w) - 2*floor((x + 0.25)/(2*w))}
VIDX idx 0 -1
BON  on  0 V=v(idx) > -0.5
BDAT dat 0 V=1 - bit(max(v(idx), 0), 64)
BCU  cu_code 0 V=bit(max(v(idx), 0), 32) > 0.5 ? {code_p} : max(v(idx), 0) - 32*floor((max(v(idx), 0) + 0.25)/32)
BCD  cd_code 0 V=bit(max(v(idx), 0), 32) > 0.5 ? max(v(idx), 0) - 32*floor((max(v(idx), 0) + 0.25)/32) : {code_n}
BDINS dins 0 V={vdd}*(1 - v(dat))
XDN din dins 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=8.68u pd=4.38u
XDP din dins vddb vddb sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
BSP0 sp0 0 V={vdd}*(1 - v(on))
XSP0N enp0 sp0 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP0P enp0 sp0 vddb vddb sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
BSP1 sp1 0 V={vdd}*(1 - v(on)*bit(v(cu_code), 1))
XSP1N enp1 sp1 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP1P enp1 sp1 vddb vddb sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
BSP2 sp2 0 V={vdd}*(1 - v(on)*bit(v(cu_code), 2))
XSP2N enp2 sp2 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP2P enp2 sp2 vddb vddb sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
BSP3 sp3 0 V={vdd}*(1 - v(on)*bit(v(cu_code), 4))
XSP3N enp3 sp3 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP3P enp3 sp3 vddb vddb sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
BSP4 sp4 0 V={vdd}*(1 - v(on)*bit(v(cu_code), 8))
XSP4N enp4 sp4 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP4P enp4 sp4 vddb vddb sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
BSP5 sp5 0 V={vdd}*(1 - v(on)*bit(v(cu_code), 16))
XSP5N enp5 sp5 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP5P enp5 sp5 vddb vddb sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
BSN0 sn0 0 V={vdd}*(1 - v(on))
XSN0N enn0 sn0 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN0P enn0 sn0 vddb vddb sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
BSN1 sn1 0 V={vdd}*(1 - v(on)*bit(v(cd_code), 1))
XSN1N enn1 sn1 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN1P enn1 sn1 vddb vddb sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
BSN2 sn2 0 V={vdd}*(1 - v(on)*bit(v(cd_code), 2))
XSN2N enn2 sn2 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN2P enn2 sn2 vddb vddb sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
BSN3 sn3 0 V={vdd}*(1 - v(on)*bit(v(cd_code), 4))
XSN3N enn3 sn3 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN3P enn3 sn3 vddb vddb sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
BSN4 sn4 0 V={vdd}*(1 - v(on)*bit(v(cd_code), 8))
XSN4N enn4 sn4 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN4P enn4 sn4 vddb vddb sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
BSN5 sn5 0 V={vdd}*(1 - v(on)*bit(v(cd_code), 16))
XSN5N enn5 sn5 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN5P enn5 sn5 vddb vddb sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
