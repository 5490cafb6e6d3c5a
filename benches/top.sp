Heltra whole circuit: reset, calibration, then PRBS7 at 5 Gb/s into 100 ohm and 0.5 pF per pad
* heltra_tx (tx_analog on transistors with the calibration logic in d_cosim) from
* RST_N low through its own calibration, TX_EN, 16 warm-up bits, one PRBS7 period
* and a static tail (10 bits high, 10 low) for the DC swing. The post script
* benches/eye.py reads eye.dat and eye.info from the run folder and prints
* eye_ratio, bit_errors, power_mw (and eye_height_v, swing_dc_vppd, sample_phase_ps).
* The deck also prints the calibration's result (cal_done, cal_err, code_p,
* code_n at the start of the data), when CAL_DONE rose, and the driver rail's
* mean and peak-to-peak while sending.
* Supplies are up from the start (the operating point); CAL_CLK starts at
* 0.75 us, three cycles before RST_N is released at 1 us; TX_EN rises at 2 us and
* acts once CAL_DONE is high (14.05 us: the legs come on at the next CAL_CLK edge,
* 14.15 us); the data start at 14.5 us (benches/generated/din_5g.inc, made by
* tools/prbs.py), after the rail's ~20 ns recovery from the legs' turn-on.
* Largest time step 50 ns, half a CAL_CLK period: every clock and data edge is a
* breakpoint of its source, and between them the circuit only settles.
.param vdd0={vdd} t_vdd=1p tr_vdd=1p vdda0={vdda} t_vdda=1p tr_vdda=1p vdda1={vdda} t_vdda2=3p tr_vdda2=1p
.param t_clk=0.75u t_rst=1u t_txen=2u
.include tx_bench.inc
* XSPICE truncation tolerance 7 (benches/tx_bench.inc, simulator tolerances)
.option xtrtol=7
.include generated/din_5g.inc
.csparam ui={ui} tdata={tdata} nwarm={nwarm} nprbs={nprbs} ntail={ntail} tstop={tstop}

.control
set num_threads=1
shell test -r $ROOT/build/logic/heltra_logic.vvp || echo "Error: $ROOT/build/logic/heltra_logic.vvp is missing (make logic builds it)"
shell ln -sf $ROOT/build/logic/heltra_logic.vvp heltra_logic.vvp
save txp txn vdrv caldone calerr vdd vdda i(VDD) i(VDDA)
+ xtx.code_p0 xtx.code_p1 xtx.code_p2 xtx.code_p3 xtx.code_p4
+ xtx.code_n0 xtx.code_n1 xtx.code_n2 xtx.code_n3 xtx.code_n4
tran 10p $&tstop 0 50n
* power of the IP: both of its supplies
let ptot = -(v(vdd)*i(VDD) + v(vdda)*i(VDDA))
let tend = tstop - 2*ntail*ui
meas tran t_done when v(caldone)=0.6 rise=1
meas tran cd_at find v(caldone) at=$&tdata
meas tran ce_at find v(calerr) at=$&tdata
meas tran vdrv_mean avg v(vdrv) from=$&tdata to=$&tstop
meas tran vdrv_pp pp v(vdrv) from=$&tdata to=$&tend
let cd = 0
let ce = 0
if cd_at > 0.5
  let cd = 1
end
if ce_at > 0.5
  let ce = 1
end
echo "cal_done = $&cd"
echo "cal_err = $&ce"
* the codes as the logic holds them at the start of the data
let cp = 0
let cn = 0
let w = 1
foreach b 0 1 2 3 4
  meas tran pb find v(xtx.code_p$b) at=$&tdata
  meas tran nb find v(xtx.code_n$b) at=$&tdata
  if pb > 0.6
    let cp = cp + w
  end
  if nb > 0.6
    let cn = cn + w
  end
  let w = 2*w
end
echo "code_p = $&cp"
echo "code_n = $&cn"
let tdus = t_done*1e6
echo "t_cal_done_us = $&tdus"
echo "vdrv_v = $&vdrv_mean"
let rip = vdrv_pp*1e3
echo "vdrv_ripple_mvpp = $&rip"
* power by rail over the measured PRBS7 period (the datasheet's table)
let pvdd = -v(vdd)*i(VDD)
let pvdda = -v(vdda)*i(VDDA)
let tp0 = tdata + nwarm*ui
let tp1 = tdata + (nwarm + nprbs)*ui
meas tran pvdd_avg avg pvdd from=$&tp0 to=$&tp1
meas tran pvdda_avg avg pvdda from=$&tp0 to=$&tp1
let pv = pvdd_avg*1e3
let pa = pvdda_avg*1e3
echo "power_vdd_mw = $&pv"
echo "power_vdda_mw = $&pa"
.endc
* the waves for the eye (eye.py interpolates between the simulator's points)
.include eye_out.inc
