* gate_drive.inc: the stand-in gate drive of the two leg arrays in the static
* benches (psrr, drift): one lv CMOS inverter on VDD for each gate group of each
* array (PG0..5, NG0..5 of P and N), in a predriver's last stage's place, whose
* input is a bench DC level VPGxk/VNGxk through 1 kohm; input high = PG low (pull-up
* legs on), input low = NG high (pull-down legs on). The enabled gates then sit at
* 0 V and VDD through an on device, as in the product, so VDD ripple reaches the on
* NMOS legs' gates. Needs nodes vdd, pgp0..5, ngp0..5, pgn0..5, ngn0..5.
* Sizes: PG nets carry 16 legs of 10 um PMOS gates in the base group, NG nets 16
* legs of 8 um NMOS gates; the inverters are 30u/15u (PG) and 15u/8u (NG) for 16
* legs, the smaller groups in proportion, fingers of 2-2.5 um. They hold static
* gates only: at DC no gate current flows, and at 1 MHz a gate net's ~0.2 pF
* against a few hundred ohm of on-resistance is a pole near 1 GHz, so the sizes
* set no figure of these benches. Junctions from the kit's finger formula (0.34 um
* outer, 0.38 um inner diffusion).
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
* bench inputs of the inverters, each through 1 kohm (set by the control block)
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
