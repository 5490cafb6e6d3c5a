Heltra start-up: VDD first, RST_N released while VDDA is still low, then VDDA
* heltra_tx with its calibration logic, from every supply at 0 V (the VDDA-first
* order is benches/startup.sp). VDD ramps over 3 us from 0.5 us. VDDA ramps to
* 1.8 V over 3 us from 0.5 us and holds there, the level a slow (1 ms) VDDA ramp
* has reached when the serializer releases RST_N at 4.5 us. There the error
* amplifier's output clamp (VDDA - ~0.55 V) holds the pass gate too low for the
* rail (0.71-0.72 V at tt and ss_cold, vdrv_hold_v), so readiness fails and the
* search waits (a try every 256 CAL_CLK cycles, ~27 us); the window in which
* readiness can pass on a slow ramp is benches/ready.py's. VDDA then rises to
* 3.6 V, the top of its range, at every corner, over 5 us from 18 us (the supply
* ramps for which the device ratings are shown: benches/startup.sp), and the next
* try, at ~32 us, must calibrate at VDDA 3.6 V with no CAL_ERR. (An unpowered
* comparator at release, the other late-VDDA case, is the logic bench's stuck
* comparator.)
* Figures as in benches/startup.sp, plus vdrv_hold_v, the rail while VDDA holds
* at 1.8 V.
.param vdd0=0 t_vdd=0.5u tr_vdd=3u vdda0=0 t_vdda=0.5u tr_vdda=3u vdda1=1.8 t_vdda2=18u tr_vdda2=5u
.param t_clk=4.3u t_rst=4.5u t_txen=4.5u
.param t_stop=46u
.include tx_bench.inc
* XSPICE truncation tolerance 7 with trapezoidal integration damped toward
* backward Euler (xmu 0.4), in this deck and benches/startup.sp: gear at 7 stopped
* at ss_cold on a too-small time step at 40.7 us; gear at 1 ran through in ~3 x
* the time; pure trapezoidal rang on OM, the comparator's floating NOR stack
* node (8.6 V in this deck at ff_cold), which xmu 0.4 damps: the rating figures
* within 1 mV of gear's here and 22 mV above them in startup at ss_cold
* (doc/failures.md)
.option xtrtol=7 method=trap xmu=0.4
* VDDA ends at 3.6 V (this definition follows the bench's own, and ngspice keeps
* a parameter's last definition)
.param vdda_end=3.6
* CAL_CLK's source edges 1 ns, a clock generator's into the pin driver (100 ps
* took 9 % more iterations a clock cycle)
.param tr_clk=1n
* DIN held low (the serializer idles)
VDINSRC dinsrc 0 {vdd}
.csparam t_stop={t_stop} t_rst={t_rst}
.include generated/ratings_save.inc
.include startup.inc
.control
meas tran vdrv_hold avg v(vdrv) from=6.5u to=17u
echo "vdrv_hold_v = $&vdrv_hold"
.endc
.include generated/ratings_check.inc
