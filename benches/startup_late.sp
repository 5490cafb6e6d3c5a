Heltra start-up: VDD first, RST_N released, VDDA late
* heltra_tx with its calibration logic, from every supply at 0 V (the other
* cases are in benches/startup.sp): VDD ramps over 5 us from 1 us and RST_N is
* released at 8 us, with VDDA still at 0 V; VDDA ramps over 5 us from 12 us. The
* comparator is unpowered at the first readiness try, so the logic must wait and
* retry (a try every 256 CAL_CLK cycles) and calibrate once the rails are up
* (DR6), raising no CAL_ERR. Figures as in benches/startup.sp.
.param t_vdd=1u tr_vdd=5u t_vdda=12u tr_vdda=5u vdda0=0 t_rst=8u t_txen=8u
.param t_stop=52u
.include tx_bench.inc
* DIN held low (the serializer idles)
VDINSRC dinsrc 0 {vdd}
.csparam t_stop={t_stop} t_rst={t_rst}
.include ratings_save.inc
.include startup.inc
.include ratings_check.inc
