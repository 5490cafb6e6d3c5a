* gate_lag.inc: the drv bench's gate-net edges and group lags, a control block run
* after the transient (its plot current) with $v20, $v50 and $v80 set to 20, 50
* and 80 % of VDD and the nets pgp0, pgp2, pgp5, pgn0, pgn2, pgn5, ngp0, ngp2,
* ngp5, ngn0, ngn2, ngn5 saved. Leaves epg, eng (worst 20-80 % edge of the 16-leg
* groups' PG and NG nets, s) and lpg, lng (worst lag of an enabled code group's
* net against the base group's, s); tests/test_gate_lag.py checks it on known
* ramps.
.control
* Gate nets, each kind (PG, NG) of each output on its own: the k-th rise and fall
* (k = 3, 4, 5, the window's first six data edges) of group 5's net at VDD/2 mark
* the edge; each net's crossings are then searched from 100 ps before that mark,
* so a gate too slow to finish a one-bit pulse gives a long edge or lag (its next
* crossing comes on a later edge), never a failed measure.
*   edges of the 16-leg groups' nets (0 and 5): 20% to 80% (or 80% to 20%)
*   lag: each enabled code group (2, 5) against the base group (0) at VDD/2
let epg = 0
let eng = 0
let lpg = 0
let lng = 0
foreach dir rise fall
  foreach k 3 4 5
    meas tran t5 when v(pgp5)=$v50 $dir=$k
    let t = t5 - 100e-12
    set ts = "$&t"
    foreach nn pgp0 pgp5
      meas tran ta when v($nn)=$v20 td=$ts cross=1
      meas tran tb when v($nn)=$v80 td=$ts cross=1
      if abs(tb - ta) > epg
        let epg = abs(tb - ta)
      end
    end
    meas tran t0 when v(pgp0)=$v50 td=$ts cross=1
    meas tran t2 when v(pgp2)=$v50 td=$ts cross=1
    if abs(t5 - t0) > lpg
      let lpg = abs(t5 - t0)
    end
    if abs(t2 - t0) > lpg
      let lpg = abs(t2 - t0)
    end
    meas tran t5 when v(pgn5)=$v50 $dir=$k
    let t = t5 - 100e-12
    set ts = "$&t"
    foreach nn pgn0 pgn5
      meas tran ta when v($nn)=$v20 td=$ts cross=1
      meas tran tb when v($nn)=$v80 td=$ts cross=1
      if abs(tb - ta) > epg
        let epg = abs(tb - ta)
      end
    end
    meas tran t0 when v(pgn0)=$v50 td=$ts cross=1
    meas tran t2 when v(pgn2)=$v50 td=$ts cross=1
    if abs(t5 - t0) > lpg
      let lpg = abs(t5 - t0)
    end
    if abs(t2 - t0) > lpg
      let lpg = abs(t2 - t0)
    end
    meas tran t5 when v(ngp5)=$v50 $dir=$k
    let t = t5 - 100e-12
    set ts = "$&t"
    foreach nn ngp0 ngp5
      meas tran ta when v($nn)=$v20 td=$ts cross=1
      meas tran tb when v($nn)=$v80 td=$ts cross=1
      if abs(tb - ta) > eng
        let eng = abs(tb - ta)
      end
    end
    meas tran t0 when v(ngp0)=$v50 td=$ts cross=1
    meas tran t2 when v(ngp2)=$v50 td=$ts cross=1
    if abs(t5 - t0) > lng
      let lng = abs(t5 - t0)
    end
    if abs(t2 - t0) > lng
      let lng = abs(t2 - t0)
    end
    meas tran t5 when v(ngn5)=$v50 $dir=$k
    let t = t5 - 100e-12
    set ts = "$&t"
    foreach nn ngn0 ngn5
      meas tran ta when v($nn)=$v20 td=$ts cross=1
      meas tran tb when v($nn)=$v80 td=$ts cross=1
      if abs(tb - ta) > eng
        let eng = abs(tb - ta)
      end
    end
    meas tran t0 when v(ngn0)=$v50 td=$ts cross=1
    meas tran t2 when v(ngn2)=$v50 td=$ts cross=1
    if abs(t5 - t0) > lng
      let lng = abs(t5 - t0)
    end
    if abs(t2 - t0) > lng
      let lng = abs(t2 - t0)
    end
  end
end
.endc
