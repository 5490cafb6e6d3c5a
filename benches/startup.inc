* The start-up decks' common run: the transient from every supply at 0 V, then
* whether calibration landed and where the driver rail settled. The including
* deck sets t_stop and t_rst (as .csparam) and includes benches/generated/ratings_save.inc
* before this file and benches/generated/ratings_check.inc after it.
* KLU in place of Sparse 1.3 (the same figures at tt, 10 % less time); a max step
* of 50 ns, half a CAL_CLK period (20 ns took more iterations, not fewer)
.option klu
.control
set num_threads=1
shell test -r $ROOT/build/logic/heltra_logic.vvp || echo "Error: $ROOT/build/logic/heltra_logic.vvp is missing (make logic builds it)"
shell ln -sf $ROOT/build/logic/heltra_logic.vvp heltra_logic.vvp
save caldone calerr vdrv txp txn
tran 1n $&t_stop 0 50n
let n = length(time) - 1
let cd = 0
let ce = 0
if v(caldone)[n] > 0.5
  let cd = 1
end
if v(calerr)[n] > 0.5
  let ce = 1
end
echo "cal_done = $&cd"
echo "cal_err = $&ce"
meas tran t_done when v(caldone)=0.5 rise=1
let tdus = (t_done - t_rst)*1e6
echo "t_cal_done_us = $&tdus"
let t1 = t_stop - 1u
meas tran vdrv_end avg v(vdrv) from=$&t1 to=$&t_stop
echo "vdrv_end_v = $&vdrv_end"
let vae = v(vdda)[n]
echo "vdda_end_v = $&vae"
let pk = vecmax(v(vdrv))
echo "vdrv_peak_v = $&pk"
.endc
