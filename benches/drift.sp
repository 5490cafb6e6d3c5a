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
* VDRV from a bench 0.87 V reference through 1 kohm, two leg_arrays into 100 ohm
* differential with 0.5 pF per pad, each gate group driven by its own lv
* inverter on VDD (a predriver's last stage) from bench DC levels through 1 kohm.
* The rail is the regulator's, not a bench source: the legs then see the rail
* the product gives them at 85 C and VDD 1.08 V, where the pass device has 0.21 V
* of headroom, and a regulator that lost regulation there would show here.
* Bench elements (outside the IP): supply sources, 50 mohm supply source
* resistance, 0.87 V reference through 1 kohm, 10 uA IBIAS sink (bench current
* into an hv NMOS mirror), the load resistor and pad caps, the stand-in gate load
* on BPC. VDDA stays at the corner's value.
* State: data 1 (TXP pulled up, TXN pulled down). Z by V/I at the driven levels:
* pull-up (VDRV - V(TXP))/I, pull-down V(TXN)/I, I the load current.
* Search at the find end: codes 0..31 swept with one code for both kinds, then
* the pull-up pick +-1 with the pull-down at its pick, then the pull-down pick
* +-1 with the pull-up at its pick; the picks are nearest 50 ohm (|Z - 50|).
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
.include ../analog/bias.sp
.include ../analog/regulator.sp

* ---- supplies: VSUP is set by the control block (1.32 V or 1.08 V); v(vdd) is
* the chip's pin
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.05
VDDA vdda 0 {vdda}

* ---- reference and bias current
VR   vr 0 0.87
RR   vr vref 1k
IREF 0 nref 10u
XMR  nref nref 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI  ibias nref 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB   ibias bpa bpc vdda 0 bias

* ---- regulator: the loop-break point (EAO, PG) is one net, as in tx_analog
XREG vref vdrv vdd vdda 0 bpa gpass gpass regulator

* ---- BPC's load: the comparator's four hv PMOS gates on it (4x2, 2x2, 1x4 and
* 0.5x8 um, 20 um2) as one hv PMOS of the same gate area, source, drain and bulk at VDDA.
* The comparator itself is left out: after calibration it is powered down, it
* loads BPC with these gates only, and its floating off nodes sent every
* operating point of the psrr bench, the same circuit, to source stepping
* (~2.6 s each at tt, against ~0.6 s without it).
XCMPL bpc vdda vdda vdda sg13_hv_pmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ---- the two outputs and the termination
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

* ---- gate drive: one lv inverter on VDD per gate group (a predriver's last stage)
* Sizes by the legs on the net: PG, 16 legs of 16 um PMOS gates: 30u/15u; NG,
* 16 legs of 8 um NMOS gates (half the load): 15u/8u; smaller groups in
* proportion, fingers of 2-2.5 um. Junctions from the kit's finger formula
* (0.34 um outer, 0.38 um inner diffusion).
XIPGP0P pgp0 ipgp0 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12 as=6.45p ad=5.7p ps=40.16u pd=34.56u
XIPGP0N pgp0 ipgp0 0 0 sg13_lv_nmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
XIPGP1P pgp1 ipgp1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIPGP1N pgp1 ipgp1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIPGP2P pgp2 ipgp2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XIPGP2N pgp2 ipgp2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIPGP3P pgp3 ipgp3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XIPGP3N pgp3 ipgp3 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XIPGP4P pgp4 ipgp4 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
XIPGP4N pgp4 ipgp4 0 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XIPGP5P pgp5 ipgp5 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12 as=6.45p ad=5.7p ps=40.16u pd=34.56u
XIPGP5N pgp5 ipgp5 0 0 sg13_lv_nmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
XINGP0P ngp0 ingp0 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
XINGP0N ngp0 ingp0 0 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XINGP1P ngp1 ingp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINGP1N ngp1 ingp1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINGP2P ngp2 ingp2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XINGP2N ngp2 ingp2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINGP3P ngp3 ingp3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XINGP3N ngp3 ingp3 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XINGP4P ngp4 ingp4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XINGP4N ngp4 ingp4 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XINGP5P ngp5 ingp5 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
XINGP5N ngp5 ingp5 0 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XIPGN0P pgn0 ipgn0 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12 as=6.45p ad=5.7p ps=40.16u pd=34.56u
XIPGN0N pgn0 ipgn0 0 0 sg13_lv_nmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
XIPGN1P pgn1 ipgn1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIPGN1N pgn1 ipgn1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIPGN2P pgn2 ipgn2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XIPGN2N pgn2 ipgn2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIPGN3P pgn3 ipgn3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XIPGN3N pgn3 ipgn3 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XIPGN4P pgn4 ipgn4 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
XIPGN4N pgn4 ipgn4 0 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XIPGN5P pgn5 ipgn5 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12 as=6.45p ad=5.7p ps=40.16u pd=34.56u
XIPGN5N pgn5 ipgn5 0 0 sg13_lv_nmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
XINGN0P ngn0 ingn0 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
XINGN0N ngn0 ingn0 0 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XINGN1P ngn1 ingn1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINGN1N ngn1 ingn1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINGN2P ngn2 ingn2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XINGN2N ngn2 ingn2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINGN3P ngn3 ingn3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XINGN3N ngn3 ingn3 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XINGN4P ngn4 ingn4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XINGN4N ngn4 ingn4 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XINGN5P ngn5 ingn5 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
XINGN5N ngn5 ingn5 0 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* ---- bench inputs of the inverters, each through 1 kohm (set by the search)
VPGP0 spgp0 0 0
RPGP0 spgp0 ipgp0 1k
VPGP1 spgp1 0 0
RPGP1 spgp1 ipgp1 1k
VPGP2 spgp2 0 0
RPGP2 spgp2 ipgp2 1k
VPGP3 spgp3 0 0
RPGP3 spgp3 ipgp3 1k
VPGP4 spgp4 0 0
RPGP4 spgp4 ipgp4 1k
VPGP5 spgp5 0 0
RPGP5 spgp5 ipgp5 1k
VNGP0 sngp0 0 0
RNGP0 sngp0 ingp0 1k
VNGP1 sngp1 0 0
RNGP1 sngp1 ingp1 1k
VNGP2 sngp2 0 0
RNGP2 sngp2 ingp2 1k
VNGP3 sngp3 0 0
RNGP3 sngp3 ingp3 1k
VNGP4 sngp4 0 0
RNGP4 sngp4 ingp4 1k
VNGP5 sngp5 0 0
RNGP5 sngp5 ingp5 1k
VPGN0 spgn0 0 0
RPGN0 spgn0 ipgn0 1k
VPGN1 spgn1 0 0
RPGN1 spgn1 ipgn1 1k
VPGN2 spgn2 0 0
RPGN2 spgn2 ipgn2 1k
VPGN3 spgn3 0 0
RPGN3 spgn3 ipgn3 1k
VPGN4 spgn4 0 0
RPGN4 spgn4 ipgn4 1k
VPGN5 spgn5 0 0
RPGN5 spgn5 ipgn5 1k
VNGN0 sngn0 0 0
RNGN0 sngn0 ingn0 1k
VNGN1 sngn1 0 0
RNGN1 sngn1 ingn1 1k
VNGN2 sngn2 0 0
RNGN2 sngn2 ingn2 1k
VNGN3 sngn3 0 0
RNGN3 sngn3 ingn3 1k
VNGN4 sngn4 0 0
RNGN4 sngn4 ingn4 1k
VNGN5 sngn5 0 0
RNGN5 sngn5 ingn5 1k

.control
set num_threads=1
save vdd vdrv txp txn vil#branch

set pu = 0
set pd = 0
set pu1 = 0
set pd1 = 0
* phases: 1-3 find at 0 C/1.32 V (joint sweep, pull-up +-1, pull-down +-1);
* 4 measure at 85 C/1.08 V; 5, 6 tcheck at 0 C and 85 C, VDD 1.32 V;
* 7-9 find at 85 C/1.08 V; 10 measure at 0 C/1.32 V
foreach ph 1 2 3 4 5 6 7 8 9 10
  set beu = 1e9
  set bed = 1e9
  * conditions of the phase
  set tc = 0
  set vh = 1.32
  if $ph = 4
    set tc = 85
    set vh = 1.08
  end
  if $ph = 6
    set tc = 85
  end
  if $ph > 6
    set tc = 85
    set vh = 1.08
  end
  if $ph = 10
    set tc = 0
    set vh = 1.32
  end
  * kind of phase: 1 joint sweep, 2 pull-up +-1, 3 pull-down +-1, 4 hold and measure
  set kd = 4
  if $ph = 1
    set kd = 1
  end
  if $ph = 7
    set kd = 1
  end
  if $ph = 2
    set kd = 2
  end
  if $ph = 8
    set kd = 2
  end
  if $ph = 3
    set kd = 3
  end
  if $ph = 9
    set kd = 3
  end
  option temp=$tc
  alter VSUP dc = $vh
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    set go = 1
    if $kd = 1
      set cu = $c
      set cd = $c
    end
    if $kd = 2
      let t = $pu1 + $c - 1
      set cu = "$&t"
      set cd = $pd1
      if $c > 2
        set go = 0
      end
    end
    if $kd = 3
      let t = $pd1 + $c - 1
      set cu = $pu
      set cd = "$&t"
      if $c > 2
        set go = 0
      end
    end
    if $kd = 4
      set cu = $pu
      set cd = $pd
      if $c > 0
        set go = 0
      end
    end
    * codes outside 0..31 (a pick at an end of the range) are skipped
    if $go = 1
      if $cu < 0
        set go = 0
      end
      if $cu > 31
        set go = 0
      end
      if $cd < 0
        set go = 0
      end
      if $cd > 31
        set go = 0
      end
    end
    if $go = 1
      * ---- data 1 at pull-up code cu, pull-down code cd, inputs at VDD of the phase
      let k = 0
      while k <= 5
        if k = 0
          let bu = 1
          let bd = 1
        else
          let bu = floor($cu/2^(k-1)) - 2*floor($cu/2^k)
          let bd = floor($cd/2^(k-1)) - 2*floor($cd/2^k)
        end
        * PG input high = pull-up leg on; NG input low = pull-down leg on
        let vpgp = bu*$vh
        let vngp = $vh
        let vpgn = 0
        let vngn = $vh - bd*$vh
        alter VPGP$&k dc = $&vpgp
        alter VNGP$&k dc = $&vngp
        alter VPGN$&k dc = $&vpgn
        alter VNGN$&k dc = $&vngn
        let k = k + 1
      end
      op
      let il = vil#branch
      let zu = (v(vdrv) - v(txp))/il
      let zd = v(txn)/il
      let eu = abs(zu - 50)
      let ed = abs(zd - 50)
      if $kd < 3
        if eu < $beu
          set beu = "$&eu"
          set pu = $cu
          set zfu = "$&zu"
        end
      end
      if $kd <> 2
        if $kd < 4
          if ed < $bed
            set bed = "$&ed"
            set pd = $cd
            set zfd = "$&zd"
          end
        end
      end
      if $kd = 4
        let vd = v(vdrv)
        if $ph = 5
          set tzu0 = "$&zu"
          set tzd0 = "$&zd"
        end
        if $ph = 6
          set tzu85 = "$&zu"
          set tzd85 = "$&zd"
        end
        if $ph = 4
          echo "drift_z_up_ohm = $&zu"
          echo "drift_z_dn_ohm = $&zd"
          echo "drift_vdrv_v = $&vd"
        end
        if $ph = 10
          echo "drift_z_up_ohm = $&zu"
          echo "drift_z_dn_ohm = $&zd"
          echo "drift_vdrv_v = $&vd"
        end
      end
    end
  end
  if $kd = 1
    set pu1 = $pu
    set pd1 = $pd
  end
  if $kd = 3
    echo "code_up = $pu"
    echo "code_dn = $pd"
    echo "z_up_found_ohm = $zfu"
    echo "z_dn_found_ohm = $zfd"
  end
end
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
