Heltra PSRR: 1.2 V supply to the driver rail at 1 MHz, output held in each static state
* Row psrr (psrr.psrr_db >= 30 dB): AC from the VDD pin to VDRV at 1 MHz with both
* outputs driving full termination current, once with data 1 (TXP pulled up, TXN
* pulled down) and once with data 0 (the reverse); psrr_db = -20 log10 |v(VDRV)/v(VDD)|.
* The circuit: bias and regulator (EAO and PG joined, as in tx_analog), two
* leg_arrays on the rail into a 100 ohm differential load with 0.5 pF per pad.
* Each gate group of each array (PG0..5, NG0..5) is driven by its own lv CMOS
* inverter on VDD, sized like a predriver's last stage, whose input is a bench DC
* level through 1 kohm: statically PG low = 0 V and NG high = VDD through the
* inverter's PMOS, so VDD ripple reaches the on NMOS legs' gates as it will in
* the product. The inverter inputs are AC-quiet; in the product the input of a PG
* inverter that holds PG low is the previous stage's high level, which ripples
* with VDD; there it reaches only the inverter's off PMOS, whose source ripples
* with it, so it is left out.
* Codes: the bench's own search, DC operating points in data 1, V/I at the
* driven levels (pull-up (VDRV - V(TXP))/I, pull-down V(TXN)/I, I the load
* current): pass 1 sweeps codes 0..31 with one code for both kinds and reads
* both impedances at each; pass 2 retries the pull-up pick and its two
* neighbours with the pull-down at its pass-1 pick, pass 3 the pull-down pick
* and its neighbours with the pull-up at its pass-2 pick. The picks are the
* codes nearest 50 ohm (|Z - 50| least).
* Not on this bench: the replica (its legs are off after calibration) and the
* predriver (its last stage is stood in for by the inverters here).
* Bench elements (outside the IP): supply sources, 50 mohm supply source
* resistance, 0.87 V reference through 1 kohm, 10 uA IBIAS sink (bench current
* into an hv NMOS mirror, as in benches/reg.sp), the load resistor and pad caps,
* the stand-in gate load on BPC.
* Figures: code_up, code_dn (the picks), then for data 1 and data 0 in turn:
* vdrv_v (the rail), v_txp_v, v_txn_v (the pads: which side is high),
* i_vdrv_ma (current from VDRV through the arrays: the load current, the only DC
* path from the rail through the legs), i_vdd_ma (total from the VDD pin),
* z_up_ohm, z_dn_ohm (at the picks), psrr_db.
* the extracted leg array's simulator option (why: benches/rshunt.inc)
.include rshunt.inc
.include ../analog/bias.sp
.include ../analog/regulator.sp

* ---- supplies: VDD carries the AC stimulus; v(vdd) is the chip's pin
VSUP vsup 0 {vdd} ac 1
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
* operating point of this bench to source stepping (~2.6 s each at tt, against
* ~0.6 s without it).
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
save vdd vdrv txp txn vil#branch vsup#branch

* the corner's supply at the pin: the inverters' high input level
op
let vhv = v(vdd)
set vh = "$&vhv"

set pu = 0
set pd = 0
set pu1 = 0
set pd1 = 0
* ph 1: joint sweep; 2: pull-up pick +-1; 3: pull-down pick +-1; 4, 5: AC in data 1, 0
foreach ph 1 2 3 4 5
  set beu = 1e9
  set bed = 1e9
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    set go = 1
    set data = 1
    if $ph = 1
      set cu = $c
      set cd = $c
    end
    if $ph = 2
      let t = $pu1 + $c - 1
      set cu = "$&t"
      set cd = $pd1
      if $c > 2
        set go = 0
      end
    end
    if $ph = 3
      let t = $pd1 + $c - 1
      set cu = $pu
      set cd = "$&t"
      if $c > 2
        set go = 0
      end
    end
    if $ph > 3
      set cu = $pu
      set cd = $pd
      if $ph = 5
        set data = 0
      end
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
      * ---- the state: data, pull-up code cu, pull-down code cd
      * array P pulls up in data 1, array N in data 0; the other pulls down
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
      let eu = abs(zu - 50)
      let ed = abs(zd - 50)
      if $ph < 4
        if $ph < 3
          if eu < $beu
            set beu = "$&eu"
            set pu = $cu
          end
        end
        if $ph <> 2
          if ed < $bed
            set bed = "$&ed"
            set pd = $cd
          end
        end
      else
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
    end
  end
  if $ph = 1
    set pu1 = $pu
    set pd1 = $pd
  end
  if $ph = 3
    echo "code_up = $pu"
    echo "code_dn = $pd"
  end
end
.endc
.end
