Heltra driver path: splitter and two predrivers into two leg arrays, 100 ohm and pads
* DIN from a PWL source (20 ps ramps) through 100 ohm into a kit inverter (the
* serializer's output stage, on its own bench supply VDDB), then the splitter;
* D drives the TXP predriver, DB the TXN predriver, each into one leg_array. The
* pads carry 0.5 pF each and a 100 ohm differential load. VDRV is a bench source
* at the rail's nominal level (benches/vdrv_nom.inc) through 0.5 ohm with 30 pF of
* decoupling (the regulator's C_DEC).
* Enables: code 18 on both sides (groups 0, 2 and 5: 16 + 2 + 16 = 34 legs).
* Pattern: 1 0 1 0 (warm-up), then 32 bits with 16 transitions (transition
* density 1/2, as PRBS7), runs of four ones and four zeros, then 1 0; 200 ps bit.
* Figures:
*  edge_pg_ps, edge_ng_ps  worst 20-80% edge of the 16-leg group gate nets (PG0,
*                          PG5, NG0, NG5 of both outputs), three rises and three
*                          falls in the window
*  lag_pg_ps, lag_ng_ps    worst |t(group k's gate) - t(base group's gate)| at
*                          VDD/2 at the same data edge, over the enabled code groups
*                          (2 and 5), both outputs, three rises and three falls: the
*                          groups of one side must switch together (the architecture,
*                          Next, FFE by leg allocation: a 50 ps lag between groups
*                          lost single bits at ss_hot); project row drv_group_lag
*  skew_ps                 worst |t(TXP at mid) - t(TXN at mid)| over the window's
*                          edges, each output's mid level halfway between its
*                          own settled levels
*  skew_d_ps               worst |t(D) - t(DB)| at VDD/2 (the splitter, loaded by
*                          the two predrivers)
*  delay_ps                DIN (VDD/2) to the differential zero crossing, worst
*  p_drv_mw                average power from VDD (splitter + both predrivers)
*                          over the 32-bit window
*  p_vdrv_mw               average power from the VDRV source (legs and crowbar)
*                          at the nominal rail level
*  swing_mvppd             differential peak-to-peak, settled, at the ends of the
*                          four-bit runs
*  din_edge_ps             20-80% edge of DIN at the splitter input
* the extracted leg array's simulator option (why: benches/rshunt.inc)
.include rshunt.inc
.include vdrv_nom.inc
.csparam vdrv_nom={vdrv_nom}

VDD  vdd  0 {vdd}
VDDB vddb 0 {vdd}
VDRVS vdrvs 0 {vdrv_nom}
RDRV vdrvs vdrv 0.5
CDEC vdrv 0 30p

* DIN: PWL through 100 ohm into a kit inverter
VDINS dins 0 PWL(
+ 0p 0
+ 290p 0
+ 310p {vdd}
+ 490p {vdd}
+ 510p 0
+ 690p 0
+ 710p {vdd}
+ 890p {vdd}
+ 910p 0
+ 1690p 0
+ 1710p {vdd}
+ 2090p {vdd}
+ 2110p 0
+ 2290p 0
+ 2310p {vdd}
+ 2490p {vdd}
+ 2510p 0
+ 3290p 0
+ 3310p {vdd}
+ 3490p {vdd}
+ 3510p 0
+ 3690p 0
+ 3710p {vdd}
+ 4490p {vdd}
+ 4510p 0
+ 4890p 0
+ 4910p {vdd}
+ 5090p {vdd}
+ 5110p 0
+ 5290p 0
+ 5310p {vdd}
+ 5490p {vdd}
+ 5510p 0
+ 6090p 0
+ 6110p {vdd}
+ 6490p {vdd}
+ 6510p 0
+ 6690p 0
+ 6710p {vdd}
+ 7290p {vdd}
+ 7310p 0
+ 7490p 0
+ 7510p {vdd}
+ )
RDINS dins dinr 100
XMDN din dinr 0 0 sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMDP din dinr vddb vddb sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* the block under test
XSPL din d db vdd 0 splitter
XPREP d ep0 ep1 ep2 ep3 ep4 ep5 en0 en1 en2 en3 en4 en5
+ pgp0 pgp1 pgp2 pgp3 pgp4 pgp5 ngp0 ngp1 ngp2 ngp3 ngp4 ngp5 vdd 0 predriver
XPREN db ep0 ep1 ep2 ep3 ep4 ep5 en0 en1 en2 en3 en4 en5
+ pgn0 pgn1 pgn2 pgn3 pgn4 pgn5 ngn0 ngn1 ngn2 ngn3 ngn4 ngn5 vdd 0 predriver
XARRP vdrv 0 txp pgp0 pgp1 pgp2 pgp3 pgp4 pgp5 ngp0 ngp1 ngp2 ngp3 ngp4 ngp5 leg_array
XARRN vdrv 0 txn pgn0 pgn1 pgn2 pgn3 pgn4 pgn5 ngn0 ngn1 ngn2 ngn3 ngn4 ngn5 leg_array

* enables: code 18 (bits 1 and 4: groups 2 and 5) plus the base group 0
VEP0 ep0 0 {vdd}
VEP1 ep1 0 0
VEP2 ep2 0 {vdd}
VEP3 ep3 0 0
VEP4 ep4 0 0
VEP5 ep5 0 {vdd}
VEN0 en0 0 {vdd}
VEN1 en1 0 0
VEN2 en2 0 {vdd}
VEN3 en3 0 0
VEN4 en4 0 0
VEN5 en5 0 {vdd}

* pads and line
CPADP txp 0 0.5p
CPADN txn 0 0.5p
RLOAD txp txn 100

.control
set num_threads=1
save din d db txp txn vdd i(VDD) i(VDRVS) pgp0 pgp2 pgp5 pgn0 pgn2 pgn5 ngp0 ngp2 ngp5 ngn0 ngn2 ngn5
* largest step 2 ps: ten or more points on the fastest gate edge (24 ps 20-80 % at ff_cold)
tran 1p 7.8n 0 2p
* Edges are counted from t = 0 (DIN starts high, every net at its operating
* point), so the k-th rise of DIN, D, TXP and of the differential and the k-th
* fall of DB and TXN belong to the same data edge at any delay. In the 32-bit
* window DIN rises for the 2nd to 9th time and falls for the 3rd to 10th time.
meas tran vvd find v(vdd) at=0.5n
let v20 = 0.2*vvd
let v50 = 0.5*vvd
let v80 = 0.8*vvd
set v20 = "$&v20"
set v50 = "$&v50"
set v80 = "$&v80"
.endc
* gate edges and group lags (epg, eng, lpg, lng)
.include gate_lag.inc
.control
* delay: DIN (VDD/2) to the differential zero crossing, every edge of the window
let vdf = v(txp)-v(txn)
let dly = 0
foreach k 2 3 4 5 6 7 8 9
  meas tran t1 when v(din)=$v50 rise=$k
  meas tran t2 when vdf=0 rise=$k
  let dd = t2 - t1
  if dd > dly
    let dly = dd
  end
end
foreach k 3 4 5 6 7 8 9 10
  meas tran t1 when v(din)=$v50 fall=$k
  meas tran t2 when vdf=0 fall=$k
  let dd = t2 - t1
  if dd > dly
    let dly = dd
  end
end
* settled levels: 100 ps before the output leaves the run 1111 (bits 12..15,
* DIN falls at 3.3 ns) and the run 0000 (bits 18..21, DIN rises at 4.5 ns)
meas tran t1 when v(din)=$v50 fall=5
meas tran t2 when vdf=0 fall=5
let th = t2 - 100e-12
meas tran t1 when v(din)=$v50 rise=6
meas tran t2 when vdf=0 rise=6
let tl = t2 - 100e-12
set th = "$&th"
set tl = "$&tl"
meas tran vph find v(txp) at=$th
meas tran vnl find v(txn) at=$th
meas tran vpl find v(txp) at=$tl
meas tran vnh find v(txn) at=$tl
let swing = 1e3*((vph-vnl)-(vpl-vnh))
* mid level of each output: halfway between its settled levels
let mp = (vph+vpl)/2
let mn = (vnh+vnl)/2
set mp = "$&mp"
set mn = "$&mn"
* skew: TXP against TXN at their mid levels, D against DB at VDD/2, every edge
let sk = 0
let skd = 0
foreach k 2 3 4 5 6 7 8 9
  meas tran tp when v(txp)=$mp rise=$k
  meas tran tn when v(txn)=$mn fall=$k
  let ss = abs(tp - tn)
  if ss > sk
    let sk = ss
  end
  meas tran tp when v(d)=$v50 rise=$k
  meas tran tn when v(db)=$v50 fall=$k
  let ss = abs(tp - tn)
  if ss > skd
    let skd = ss
  end
end
foreach k 3 4 5 6 7 8 9 10
  meas tran tp when v(txp)=$mp fall=$k
  meas tran tn when v(txn)=$mn rise=$k
  let ss = abs(tp - tn)
  if ss > sk
    let sk = ss
  end
  meas tran tp when v(d)=$v50 fall=$k
  meas tran tn when v(db)=$v50 rise=$k
  let ss = abs(tp - tn)
  if ss > skd
    let skd = ss
  end
end
* power over the window (32 bits from the first data edge, 100 ps into the path;
* the first edge's missed start is the edge at the window's end)
meas tran ivdd avg i(VDD) from=1n to=7.4n
meas tran ivdrv avg i(VDRVS) from=1n to=7.4n
let pdrv = -1e3*ivdd*vvd
let pvdrv = -1e3*ivdrv*vdrv_nom
* DIN edge at the splitter input
meas tran ta when v(din)=$v20 rise=3
meas tran tb when v(din)=$v80 rise=3
meas tran tc when v(din)=$v80 fall=3
meas tran td when v(din)=$v20 fall=3
let dine = tb - ta
if td - tc > dine
  let dine = td - tc
end
let edge_pg_ps = 1e12*epg
let edge_ng_ps = 1e12*eng
let lag_pg_ps = 1e12*lpg
let lag_ng_ps = 1e12*lng
let skew_ps = 1e12*sk
let skew_d_ps = 1e12*skd
let delay_ps = 1e12*dly
let din_edge_ps = 1e12*dine
echo "edge_pg_ps = $&edge_pg_ps"
echo "edge_ng_ps = $&edge_ng_ps"
echo "lag_pg_ps = $&lag_pg_ps"
echo "lag_ng_ps = $&lag_ng_ps"
echo "skew_ps = $&skew_ps"
echo "skew_d_ps = $&skew_d_ps"
echo "delay_ps = $&delay_ps"
echo "p_drv_mw = $&pdrv"
echo "p_vdrv_mw = $&pvdrv"
echo "swing_mvppd = $&swing"
echo "din_edge_ps = $&din_edge_ps"
quit
.endc
.end
