Heltra regulator loop gain, no load and full load (Middlebrook double injection)
* Two copies of the regulator, each with its own bias block, one with the bleed
* only (legs off) and one at full load (6 mA). The loop of each is broken
* between the amplifier's output EAO and the pass gate PG by a series voltage
* probe VI* (voltage injection) and a shunt current probe II* (current
* injection) into PG. Two AC runs: voltage, then current. With
* Tv = -v(EAO)/v(PG) and Ti = -iy/ix (iy from EAO into PG, ix into PG's side):
* T = (Tv*Ti - 1)/(Tv + Ti + 2), the loop gain with both sides' loading.
.include ../analog/bias.sp
.include ../analog/regulator.sp
VDDA VDDA 0 {vdda}
VDD  VDD  0 {vdd}
* bench reference 0.87 V through 1 kohm, and the 10 uA bench sink on IBIAS
.include vdrv_nom.inc
VR   VR 0 {vdrv_nom}
RRN  VR VREFN 1k
RRF  VR VREFF 1k
IBN  IBIASN 0 10u
IBF  IBIASF 0 10u
* comparator bias stand-in on BPC: the comparator's tail unit (hv PMOS w 2 l 2 um)
XBN  IBIASN BPAN BPCN VDDA 0 bias
XBF  IBIASF BPAF BPCF VDDA 0 bias
XCN  CTN BPCN VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCF  CTF BPCF VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKN  CTN CTN 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKF  CTF CTF 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* no load: the bleed only
XRN  VREFN VDRVN VDD VDDA 0 BPAN EAON PGN regulator
VIN  PGN EAON dc 0 ac 0
IIN  0 PGN dc 0 ac 0
* the rail's load of the two leg arrays and the replica (estimate: 47 + 47 legs'
* switch junctions and wires on each side, three replica copies): 4 pF
XPN  VDRVN 0 cparasitic c=4p
* full load: 6 mA at 0.87 V, 145 ohm rppd (w 40 um), plus the same 4 pF
XRF  VREFF VDRVF VDD VDDA 0 BPAF EAOF PGF regulator
VIF  PGF EAOF dc 0 ac 0
IIF  0 PGF dc 0 ac 0
XLF  VDRVF 0 0 rppd w=40u l=22u
XPF  VDRVF 0 cparasitic c=4p
.control
save v(eaon) v(pgn) v(eaof) v(pgf) vin#branch vif#branch v(vdrvn) v(vdrvf)
op
echo "vdrv_nl_v = $&v(vdrvn)"
echo "vdrv_fl_v = $&v(vdrvf)"
alter vin acmag=1
alter vif acmag=1
ac dec 100 1k 1g
alter vin acmag=0
alter vif acmag=0
alter iin acmag=1
alter iif acmag=1
ac dec 100 1k 1g
* ac2 is the current plot
let tvn = -ac1.v(eaon)/ac1.v(pgn)
let iyn = -vin#branch
let tin = -iyn/(1+iyn)
let tn = (tvn*tin-1)/(tvn+tin+2)
let tvf = -ac1.v(eaof)/ac1.v(pgf)
let iyf = -vif#branch
let tif = -iyf/(1+iyf)
let tf = (tvf*tif-1)/(tvf+tif+2)
let tndb = db(tn)
let tfdb = db(tf)
let tnph = 180/pi*cph(tn)
let tfph = 180/pi*cph(tf)
meas ac ugbn when tndb=0 fall=1
meas ac phn find tnph at=ugbn
meas ac g1mn find tndb at=1meg
meas ac ugbf when tfdb=0 fall=1
meas ac phf find tfph at=ugbf
meas ac g1mf find tfdb at=1meg
meas ac gdcn find tndb at=1k
meas ac gdcf find tfdb at=1k
let pmn = 180 + phn
let pmf = 180 + phf
let un = ugbn/1e6
let uf = ugbf/1e6
echo "pm_deg = $&pmn"
echo "pm_deg = $&pmf"
echo "ugb_mhz = $&un"
echo "ugb_mhz = $&uf"
echo "gain1m_db = $&g1mn"
echo "gain1m_db = $&g1mf"
echo "gdc_nl_db = $&gdcn"
echo "gdc_fl_db = $&gdcf"
* the curves for the datasheet's loop-gain plot (tools/plots.py reads loop.dat in
* the run folder): frequency, gain (dB) and phase (deg), no load then full load
set wr_singlescale
set wr_vecnames
wrdata loop.dat tndb tnph tfdb tfph
.endc
.end
