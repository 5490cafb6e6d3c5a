Heltra drift: impedance after calibration when the die warms and VDD falls
* Project row (drift): the codes are found once at start-up and only a reset
* renews them, while the conditions allow the die to go from 0 C to 85 C and VDD
* from 1.32 V to 1.08 V after calibration (and the reverse). This bench finds the
* codes nearest 50 ohm at one end, holds them, and measures V/I at the other.
* THIS DECK OVERRIDES THE CORNER'S TEMPERATURE AND VDD: signoff's corner sets the
* process (MOS, resistor and capacitor corners) and VDDA; the control block sets
* the temperature with "option temp" and VDD with "alter VSUP" before every
* operating point, so each figure is at the temperature and VDD named beside it,
* whatever the corner's own 0/27/85 C and 1.08/1.2/1.32 V.
* "option temp" in .control re-evaluates the kit's devices (PSP lv/hv MOS and the
* r3_cmc rppd, both OSDI) for the next analysis in ngspice 45: a deck of one
* leg_pd run at 27 C, then "option temp=0", op, "option temp=85", op gave the same
* current to 6 digits as two decks with ".temp 0" and ".temp 85" ("set temp=85"
* did the same). The deck shows it again with tcheck_*: both arrays at the held
* codes and VDD 1.32 V, at 0 C and at 85 C; were temperature not applied the
* shift would be exactly zero. Corners of the same process and VDDA (ss_cold,
* ss_hot) therefore give the same figures here.
* Circuit: as benches/psrr.sp: bias and the regulator (EAO and PG joined) make
* VDRV from a bench reference at the rail's nominal level (benches/vdrv_nom.inc)
* through 1 kohm, two leg_arrays into 100 ohm differential with 0.5 pF per pad,
* each gate group driven by its own lv inverter on VDD (benches/gate_drive.inc, a
* predriver's last stage) from bench DC levels through 1 kohm.
* The rail is the regulator's, not a bench source: the legs then see the rail
* the product gives them at 85 C and VDD 1.08 V, where the pass device has 0.21 V
* of headroom, and a regulator that lost regulation there would show here.
* Bench elements (outside the IP): supply sources, 50 mohm supply source
* resistance, the reference through 1 kohm, 10 uA IBIAS sink (bench current
* into an hv NMOS mirror), the load resistor and pad caps, the stand-in gate load
* on BPC. VDDA stays at the corner's value.
* State: data 1 (TXP pulled up, TXN pulled down). Z by V/I at the driven levels:
* pull-up (VDRV - V(TXP))/I, pull-down V(TXN)/I, I the load current.
* Search at the find end: the benches' DC search (benches/code_search.inc), the
* codes nearest 50 ohm (|Z - 50|).
* Figures, direction cold (find at 0 C/1.32 V, measure at 85 C/1.08 V), then
* direction hot (find at 85 C/1.08 V, measure at 0 C/1.32 V):
*   code_up, code_dn         the held codes; z_up_found_ohm, z_dn_found_ohm at
*                            the find end
*   drift_z_up_ohm, drift_z_dn_ohm   V/I at the other end with the codes held
*   drift_vdrv_v             the rail at the measuring end
* and tcheck_z_up_ohm, tcheck_z_dn_ohm (0 C, then 85 C; VDD 1.32 V, cold codes),
* tcheck_up_pct, tcheck_dn_pct (their change from 0 C to 85 C).
* the extracted leg array's simulator option (why: benches/rshunt.inc)
.include rshunt.inc
.include vdrv_nom.inc
.include ../analog/bias.sp
.include ../analog/regulator.sp

* supplies: VSUP is set by the control block (1.32 V or 1.08 V); v(vdd) is
* the chip's pin
VSUP vsup 0 {vdd}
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
* operating point of the psrr bench, the same circuit, to source stepping
* (~2.6 s each at tt, against ~0.6 s without it).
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
save vdd vdrv txp txn vil#branch
set cs_su = VPGP
set cs_sd = VNGN
set cs_u0 = 0
set cs_d1 = 0
.endc

* direction cold: find at 0 C, 1.32 V; measure at 85 C, 1.08 V; tcheck
.control
option temp=0
alter VSUP dc = 1.32
set vh = 1.32
* data 1: base group on, TXP's pull-down and TXN's pull-up off; PG input high =
* pull-up leg on, NG input low = pull-down leg on
alter VPGP0 dc = $vh
alter VNGN0 dc = 0
foreach k 0 1 2 3 4 5
  alter VNGP$k dc = $vh
  alter VPGN$k dc = 0
end
set cs_u1 = $vh
set cs_d0 = $vh
.endc
.include code_search.inc
.control
echo "code_up = $cs_pu"
echo "code_dn = $cs_pd"
echo "z_up_found_ohm = $cs_zu"
echo "z_dn_found_ohm = $cs_zd"
set pu = $cs_pu
set pd = $cs_pd
* hold: 1 measure at 85 C, 1.08 V; 2, 3 tcheck at 0 C and 85 C, VDD 1.32 V
foreach ph 1 2 3
  set tc = 85
  set vh = 1.32
  if $ph = 1
    set vh = 1.08
  end
  if $ph = 2
    set tc = 0
  end
  option temp=$tc
  alter VSUP dc = $vh
  let k = 0
  while k <= 5
    if k = 0
      let bu = 1
      let bd = 1
    else
      let bu = floor($pu/2^(k-1)) - 2*floor($pu/2^k)
      let bd = floor($pd/2^(k-1)) - 2*floor($pd/2^k)
    end
    let vpgp = bu*$vh
    let vngn = $vh - bd*$vh
    alter VPGP$&k dc = $&vpgp
    alter VNGP$&k dc = $vh
    alter VNGN$&k dc = $&vngn
    let k = k + 1
  end
  op
  let il = vil#branch
  let zu = (v(vdrv) - v(txp))/il
  let zd = v(txn)/il
  let vd = v(vdrv)
  if $ph = 1
    echo "drift_z_up_ohm = $&zu"
    echo "drift_z_dn_ohm = $&zd"
    echo "drift_vdrv_v = $&vd"
  end
  if $ph = 2
    set tzu0 = "$&zu"
    set tzd0 = "$&zd"
  end
  if $ph = 3
    set tzu85 = "$&zu"
    set tzd85 = "$&zd"
  end
end
.endc

* direction hot: find at 85 C, 1.08 V; measure at 0 C, 1.32 V
.control
option temp=85
alter VSUP dc = 1.08
set vh = 1.08
alter VPGP0 dc = $vh
alter VNGN0 dc = 0
foreach k 0 1 2 3 4 5
  alter VNGP$k dc = $vh
  alter VPGN$k dc = 0
end
set cs_u1 = $vh
set cs_d0 = $vh
.endc
.include code_search.inc
.control
echo "code_up = $cs_pu"
echo "code_dn = $cs_pd"
echo "z_up_found_ohm = $cs_zu"
echo "z_dn_found_ohm = $cs_zd"
set pu = $cs_pu
set pd = $cs_pd
option temp=0
alter VSUP dc = 1.32
set vh = 1.32
let k = 0
while k <= 5
  if k = 0
    let bu = 1
    let bd = 1
  else
    let bu = floor($pu/2^(k-1)) - 2*floor($pu/2^k)
    let bd = floor($pd/2^(k-1)) - 2*floor($pd/2^k)
  end
  let vpgp = bu*$vh
  let vngn = $vh - bd*$vh
  alter VPGP$&k dc = $&vpgp
  alter VNGP$&k dc = $vh
  alter VNGN$&k dc = $&vngn
  let k = k + 1
end
op
let il = vil#branch
let zu = (v(vdrv) - v(txp))/il
let zd = v(txn)/il
let vd = v(vdrv)
echo "drift_z_up_ohm = $&zu"
echo "drift_z_dn_ohm = $&zd"
echo "drift_vdrv_v = $&vd"
echo "tcheck_z_up_ohm = $tzu0"
echo "tcheck_z_up_ohm = $tzu85"
echo "tcheck_z_dn_ohm = $tzd0"
echo "tcheck_z_dn_ohm = $tzd85"
let tu = 100*($tzu85 - $tzu0)/$tzu0
let td = 100*($tzd85 - $tzd0)/$tzd0
echo "tcheck_up_pct = $&tu"
echo "tcheck_dn_pct = $&td"
.endc
.end
