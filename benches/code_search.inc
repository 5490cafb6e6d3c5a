* code_search.inc: the benches' DC search for the codes nearest 50 ohm
* (psrr, drift, top8g and the model bench). A control block: the including deck
* runs it after its own block has set, as numbers,
*   cs_su, cs_sd      the prefix of the bench sources of code bits 1..5 (bit k-1
*                     of a code drives source PREFIXk) of the pull-up array being
*                     searched and of the pull-down array
*   cs_u1, cs_u0      the pull-up sources' level for a set and a clear bit
*   cs_d1, cs_d0      the same for the pull-down sources
* with the base group on, the data held so that one array pulls up and the other
* down into the load, and VIL (a 0 V source from txp into the load) reading the
* load current. Z by V/I at the driven levels: pull-up (VDRV - V(TXP))/I,
* pull-down V(TXN)/I. Z falls as the code rises, so a 5-step successive
* approximation finds, for each array, the largest code with Z >= 50 ohm; both
* arrays are searched at once (their driven levels move by well under a code step
* when the other array's code moves by one). Then the nearer of code and code + 1
* is kept, first for the pull-up with the pull-down at its code, then for the
* pull-down with the pull-up at its pick (code 31 has no neighbour above).
* Leaves cs_pu, cs_pd (the picks) and cs_zu, cs_zd (their Z, both at the picks),
* and the sources set to the picks: 7 to 10 operating points (a trial at the
* codes of the one before reuses its operating point).
.control
set cs_pu = 0
set cs_pd = 0
* the last operating point's codes (-1: none yet); a trial at the same codes reuses it
set cs_lu = -1
set cs_ld = -1
* step s: 16 8 4 2 1 the approximation's bits; 101, 102 the pull-up at its code and
* code + 1; 103, 104 the same for the pull-down; 105 both at the picks
foreach s 16 8 4 2 1 101 102 103 104 105
  set cs_tu = $cs_pu
  set cs_td = $cs_pd
  if $s < 100
    let t = $cs_pu + $s
    set cs_tu = "$&t"
    let t = $cs_pd + $s
    set cs_td = "$&t"
  end
  if $s = 102
    let t = $cs_pu + 1
    set cs_tu = "$&t"
  end
  if $s = 104
    let t = $cs_pd + 1
    set cs_td = "$&t"
  end
  if $cs_tu < 32 and $cs_td < 32
    if $cs_tu <> $cs_lu or $cs_td <> $cs_ld
      foreach k 1 2 3 4 5
        let bu = floor($cs_tu/2^($k - 1)) - 2*floor($cs_tu/2^$k)
        let bd = floor($cs_td/2^($k - 1)) - 2*floor($cs_td/2^$k)
        let lu = $cs_u0 + bu*($cs_u1 - $cs_u0)
        let ld = $cs_d0 + bd*($cs_d1 - $cs_d0)
        alter {$cs_su}{$k} dc = $&lu
        alter {$cs_sd}{$k} dc = $&ld
      end
      op
      let il = vil#branch
      let zu = (v(vdrv) - v(txp))/il
      let zd = v(txn)/il
      set cs_lzu = "$&zu"
      set cs_lzd = "$&zd"
      set cs_lu = $cs_tu
      set cs_ld = $cs_td
    end
    let zu = $cs_lzu
    let zd = $cs_lzd
    let eu = abs(zu - 50)
    let ed = abs(zd - 50)
    if $s < 100
      if zu >= 50
        set cs_pu = $cs_tu
      end
      if zd >= 50
        set cs_pd = $cs_td
      end
    end
    if $s = 101
      set cs_e0 = "$&eu"
    end
    if $s = 102
      if eu < $cs_e0
        set cs_pu = $cs_tu
      end
    end
    if $s = 103
      set cs_e0 = "$&ed"
    end
    if $s = 104
      if ed < $cs_e0
        set cs_pd = $cs_td
      end
    end
    if $s = 105
      set cs_zu = "$&zu"
      set cs_zd = "$&zd"
    end
  end
end
.endc
