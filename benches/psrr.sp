Heltra PSRR: 1.2 V supply to the driver rail at 1 MHz, output held in each static state
* Row psrr (psrr.psrr_db >= 30 dB): AC from the VDD pin to VDRV at 1 MHz with both
* outputs driving full termination current, once with data 1 (TXP pulled up, TXN
* pulled down) and once with data 0, at the codes nearest 50 ohm found by the
* benches' DC search (benches/code_search.inc, in data 1);
* psrr_db = -20 log10 |v(VDRV)/v(VDD)|. The circuit: bias and regulator (EAO and PG
* joined, as in tx_analog), two leg_arrays on the rail into a 100 ohm differential
* load with 0.5 pF per pad, each gate group driven by its own inverter on VDD
* (benches/gate_drive.inc, in the predriver's last stage's place). The inverter
* inputs are AC-quiet; in the product the input of a PG inverter that holds PG low
* is the previous stage's high level, which ripples with VDD; there it reaches only
* the inverter's off PMOS, whose source ripples with it, so it is left out. Not on
* this bench: the replica (its legs are off after calibration). Bench elements
* (outside the IP): supply sources, 50 mohm supply source resistance, the
* reference through 1 kohm, 10 uA IBIAS sink (bench current into an hv NMOS mirror,
* as in benches/reg.sp), the load resistor and pad caps, the stand-in gate load on
* BPC. Besides psrr_db, each state prints the rail, the pads, the load and VDD
* currents and the impedances at the picks.
* the extracted leg array's simulator option (why: benches/rshunt.inc)
.include rshunt.inc
.include vdrv_nom.inc
.include ../analog/bias.sp
.include ../analog/regulator.sp

* supplies: VDD carries the AC stimulus; v(vdd) is the chip's pin
VSUP vsup 0 {vdd} ac 1
RSUP vsup vdd 0.05
VDDA vdda 0 {vdda}

* reference and bias current
VR   vr 0 {vdrv_nom}
RR   vr vref 1k
IREF 0 nref 10u
XMR  nref nref 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI  ibias nref 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB   ibias bpa bpc vdda 0 bias

* regulator: the loop-break point (EAO, PG) is one net, as in tx_analog
XREG vref vdrv vdd vdda 0 bpa gpass gpass regulator

* BPC's load: the comparator's four hv PMOS gates on it (4x2, 2x2, 1x4 and
* 0.5x8 um, 20 um2) as one hv PMOS of the same gate area, source, drain and bulk at VDDA.
* The comparator itself is left out: after calibration it is powered down, it
* loads BPC with these gates only, and its floating off nodes sent every
* operating point of this bench to source stepping (~2.6 s each at tt, against
* ~0.6 s without it).
XCMPL bpc vdda vdda vdda sg13_hv_pmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* the two outputs and the termination
XARRP vdrv 0 txp pgp0 pgp1 pgp2 pgp3 pgp4 pgp5 ngp0 ngp1 ngp2 ngp3 ngp4 ngp5 leg_array
XARRN vdrv 0 txn pgn0 pgn1 pgn2 pgn3 pgn4 pgn5 ngn0 ngn1 ngn2 ngn3 ngn4 ngn5 leg_array
* strap and pad wire loads as in tx_analog
XCWP vdrv 0 cparasitic c=20f
XCWN vdrv 0 cparasitic c=20f
XCPP txp 0 cparasitic c=10f
XCPN txn 0 cparasitic c=10f
* pads: 0.5 pF each; 100 ohm differential termination, VIL reads its current
CPADP txp 0 0.5p
CPADN txn 0 0.5p
VIL  txp tl 0
RL   tl txn 100

.include gate_drive.inc

.control
set num_threads=1
save vdd vdrv txp txn vil#branch vsup#branch
* the corner's supply at the pin: the inverters' high input level
op
let vhv = v(vdd)
set vh = "$&vhv"
* data 1 for the search: base group on, TXP's pull-down and TXN's pull-up off
alter VPGP0 dc = $vh
alter VNGN0 dc = 0
foreach k 0 1 2 3 4 5
  alter VNGP$k dc = $vh
  alter VPGN$k dc = 0
end
* PG input high = pull-up leg on; NG input low = pull-down leg on
set cs_su = VPGP
set cs_u1 = $vh
set cs_u0 = 0
set cs_sd = VNGN
set cs_d1 = 0
set cs_d0 = $vh
.endc
.include code_search.inc
.control
echo "code_up = $cs_pu"
echo "code_dn = $cs_pd"
* AC in data 1, then data 0, at the picks: array P pulls up in data 1, array N in
* data 0; the other pulls down
foreach data 1 0
  let k = 0
  while k <= 5
    if k = 0
      let bu = 1
      let bd = 1
    else
      let bu = floor($cs_pu/2^(k-1)) - 2*floor($cs_pu/2^k)
      let bd = floor($cs_pd/2^(k-1)) - 2*floor($cs_pd/2^k)
    end
    let vpgp = $data*bu*$vh
    let vngp = $vh - (1-$data)*bd*$vh
    let vpgn = (1-$data)*bu*$vh
    let vngn = $vh - $data*bd*$vh
    alter VPGP$&k dc = $&vpgp
    alter VNGP$&k dc = $&vngp
    alter VPGN$&k dc = $&vpgn
    alter VNGN$&k dc = $&vngn
    let k = k + 1
  end
  op
  * load current, positive from the pulled-up pad to the pulled-down one
  if $data = 1
    let il = vil#branch
    let zu = (v(vdrv) - v(txp))/il
    let zd = v(txn)/il
  else
    let il = -vil#branch
    let zu = (v(vdrv) - v(txn))/il
    let zd = v(txp)/il
  end
  let vd = v(vdrv)
  let ima = il*1e3
  let idd = -vsup#branch*1e3
  let vp = v(txp)
  let vn = v(txn)
  echo "vdrv_v = $&vd"
  echo "v_txp_v = $&vp"
  echo "v_txn_v = $&vn"
  echo "i_vdrv_ma = $&ima"
  echo "i_vdd_ma = $&idd"
  echo "z_up_ohm = $&zu"
  echo "z_dn_ohm = $&zd"
  ac lin 1 1meg 1meg
  let p = -db(v(vdrv)/v(vdd))
  echo "psrr_db = $&p"
end
.endc
.end
