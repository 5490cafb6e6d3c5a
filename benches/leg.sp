Heltra leg array: output impedance against code, drift after calibration, output capacitance
* One leg_array alone, gates held by static bench levels (legs on or off). The
* array is the one sign-off supplies: extracted from its layout (layout/leg_array.py),
* its wires' capacitance included.
* The pad sees the driven level into 100 ohm differential as its Thevenin
* equivalent: 50 ohm (half the termination) to the common mode VDRV/2.
* Z is V/I at the driven level: pull-down V(OUT)/I, pull-up (VDRV-V(OUT))/I.
* Figures: z_dn_ohm_c16, z_dn_ohm_c31, z_up_ohm_c16, z_up_ohm_c31 (code 16 =
* 32 legs, code 31 = 47 legs), count_dn, count_up (legs that give 50 ohm,
* interpolated in conductance between the two codes), drift_dn_pct, drift_up_pct
* (one code held, 85 C/1.08 V against 0 C/1.32 V), cout_ff (pad capacitance from
* an AC run at 2.5 GHz, the Nyquist frequency of 5 Gb/s, output driven low at
* the calibration code 18).
* the extracted leg array's simulator option (why: benches/rshunt.inc)
.include rshunt.inc
.include vdrv_nom.inc

VDD  vdd 0 {vdd}
* driver rail from a bench source at the rail's nominal level
VDRV vdrv 0 {vdrv_nom}
* Thevenin equivalent of the termination and the other output
VCM  vcm 0 {vdrv_nom/2} ac 1
RT   vcm out 50

XA vdrv 0 out pg0 pg1 pg2 pg3 pg4 pg5 ng0 ng1 ng2 ng3 ng4 ng5 leg_array

* static gate levels, set per code in the control block
VPG0 pg0 0 0
VPG1 pg1 0 0
VPG2 pg2 0 0
VPG3 pg3 0 0
VPG4 pg4 0 0
VPG5 pg5 0 0
VNG0 ng0 0 0
VNG1 ng1 0 0
VNG2 ng2 0 0
VNG3 ng3 0 0
VNG4 ng4 0 0
VNG5 ng5 0 0

.control
save out vdd vdrv vcm i(VCM)

* the corner's own supply value: the on level of NG and the off level of PG
op
let vdval = v(vdd)
set vdv = "$&vdval"

* impedance at codes 16 and 31, each side (0 pull-down, 1 pull-up)
foreach sd 0 1
  foreach cd 16 31
    let c = $cd
    let k = 1
    while k <= 5
      let bit = floor(c/2^(k-1)) - 2*floor(c/2^k)
      if $sd = 0
        let png = $vdv
        let nng = bit*$vdv
      else
        let png = $vdv - bit*$vdv
        let nng = 0
      end
      alter VPG$&k dc = $&png
      alter VNG$&k dc = $&nng
      let k = k + 1
    end
    if $sd = 0
      alter VPG0 dc = $vdv
      alter VNG0 dc = $vdv
    else
      alter VPG0 dc = 0
      alter VNG0 dc = 0
    end
    op
    if $sd = 0
      let z = v(out)/(-i(VCM))
    else
      let z = (v(vdrv)-v(out))/i(VCM)
    end
    set z_{$sd}_{$cd} = "$&z"
  end
end
echo "z_dn_ohm_c16 = $z_0_16"
echo "z_dn_ohm_c31 = $z_0_31"
echo "z_up_ohm_c16 = $z_1_16"
echo "z_up_ohm_c31 = $z_1_31"
* conductance linear in legs: 32 legs at code 16, 47 at code 31
let count_dn = 32 + 15*(1/50 - 1/$z_0_16)/(1/$z_0_31 - 1/$z_0_16)
let count_up = 32 + 15*(1/50 - 1/$z_1_16)/(1/$z_1_31 - 1/$z_1_16)
echo "count_dn = $&count_dn"
echo "count_up = $&count_up"

* output capacitance: pull-down on at code 18 (34 legs), AC at the pad
* code 18 = bits 1 and 4 (groups 2 and 5); all PG high (off)
foreach g 0 1 2 3 4 5
  alter VPG$g dc = $vdv
end
alter VNG0 dc = $vdv
alter VNG1 dc = 0
alter VNG2 dc = $vdv
alter VNG3 dc = 0
alter VNG4 dc = 0
alter VNG5 dc = $vdv
ac lin 1 2.5e9 2.5e9
let yout = -i(VCM)/v(out)
let cout_ff = imag(yout)/(2*pi*2.5e9)*1e15
echo "cout_ff = $&cout_ff"

* drift of one held code (18, 34 legs) from 0 C/1.32 V to 85 C/1.08 V
* pull-down: groups 0, 2, 5 of NG at the supply of the moment, PG all off
option temp=0
alter VDD dc = 1.32
foreach g 0 2 5
  alter VNG$g dc = 1.32
end
foreach g 0 1 2 3 4 5
  alter VPG$g dc = 1.32
end
op
let zc = v(out)/(-i(VCM))
set zdn_cold = "$&zc"
option temp=85
alter VDD dc = 1.08
foreach g 0 2 5
  alter VNG$g dc = 1.08
end
foreach g 0 1 2 3 4 5
  alter VPG$g dc = 1.08
end
op
let zh = v(out)/(-i(VCM))
set zdn_hot = "$&zh"
* pull-up: PG groups 0, 2, 5 low (on), the rest at the supply, NG all off
foreach g 0 2 5
  alter VNG$g dc = 0
  alter VPG$g dc = 0
end
option temp=0
alter VDD dc = 1.32
foreach g 1 3 4
  alter VPG$g dc = 1.32
end
op
let zc = (v(vdrv)-v(out))/i(VCM)
set zup_cold = "$&zc"
option temp=85
alter VDD dc = 1.08
foreach g 1 3 4
  alter VPG$g dc = 1.08
end
op
let zh = (v(vdrv)-v(out))/i(VCM)
set zup_hot = "$&zh"
let drift_dn_pct = 100*($zdn_hot - $zdn_cold)/$zdn_cold
let drift_up_pct = 100*($zup_hot - $zup_cold)/$zup_cold
echo "z_dn_ohm_cold_c18 = $zdn_cold"
echo "z_dn_ohm_hot_c18 = $zdn_hot"
echo "z_up_ohm_cold_c18 = $zup_cold"
echo "z_up_ohm_hot_c18 = $zup_hot"
echo "drift_dn_pct = $&drift_dn_pct"
echo "drift_up_pct = $&drift_up_pct"
.endc
.end
