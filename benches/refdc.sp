mocwakeclock reference headroom and supply rejection at DC

* conservative time steps, as in the whole-circuit harness (doc/failures/reference-ramp-nan.rst)
.options trtol=1

* supply, chip references through their output resistance
VSUPA VDDA 0 {vdd}
VREFR VRS 0 0.12
RREFR VRS VR 10k
VREF1 VR1S 0 1.35
RREF1 VR1S VR1 10k
VPD PD 0 0
VPDB PDB 0 {vdd}

* reference, core, trim and ramp switches
XREF VR VG VC D1 D3 D3 BIASP VDDA 0 PD PDB refloop
XCORE VG VC D1 D3 DA DB TA5 TA4 TA3 TA2 TA1 TA0 TB5 TB4 TB3 TB2 TB1 TB0 DUMP VA VB 0 mobcore
XTRIM TA5 TA4 TA3 TA2 TA1 TA0 TB5 TB4 TB3 TB2 TB1 TB0 DA DB DUMP T5 T4 T3 T2 T1 T0 TN5 TN4 TN3 TN2 TN1 TN0 VDDA 0 trimsw
* mirror A onto CA with its precharge on, so that VR1 carries I_A, and mirror B to DUMP
XRAMP VR1 VA VB DA DB DUMP 0 VDDA 0 VDDA VDDA 0 BIASP VDDA 0 rampsw

* wire estimates
CWVG VG 0 20f
CWVC VC 0 20f
CWD1 D1 0 10f
CWD3 D3 0 10f
CWDA DA 0 15f
CWDB DB 0 15f
CWDU DUMP 0 30f

* trim code at shifted levels, set from the control section
VT5 T5 0 0
VT4 T4 0 0
VT3 T3 0 0
VT2 T2 0 0
VT1 T1 0 0
VT0 T0 0 0
VTN5 TN5 0 0
VTN4 TN4 0 0
VTN3 TN3 0 0
VTN2 TN2 0 0
VTN1 TN1 0 0
VTN0 TN0 0 0

.control
set num_threads=1

let supplies = vector(3)
let supplies[0] = 1.4
let supplies[1] = 1.5
let supplies[2] = 1.6
let codes = vector(4)
let codes[0] = 0
let codes[1] = 31
let codes[2] = 32
let codes[3] = 63
let current = unitvec(12)
let margin = unitvec(12)
let worst_margin = 1
let worst_ramp = 1
let worst_drift = 0
let i = 0

* sweep supply and code
let s = 0
while s < 3
  let supply = supplies[s]
  let c = 0
  while c < 4
    let code = codes[c]

    * Take each operating point by a transient from ramped supplies.
    * Newton iteration from a guess lands on a false solution of the loop. The step is held at 2 ns and each
    * point restarts from the parsed circuit, because 5 ns steps ended in NaN at tt, 1.6 V, code 32.
    * reset clears optran, so it is set again.
    reset
    optran 0 0 0 2n 50u 10u
    alter vsupa dc = supply
    alter vpdb dc = supply
    let bit = 0
    let weight = 32
    while bit < 6
      let high = floor(code/weight) - 2*floor(code/(2*weight))
      let on_level = high*supply
      let off_level = (1 - high)*supply
      if bit = 0
        alter vt5 dc = on_level
        alter vtn5 dc = off_level
      end
      if bit = 1
        alter vt4 dc = on_level
        alter vtn4 dc = off_level
      end
      if bit = 2
        alter vt3 dc = on_level
        alter vtn3 dc = off_level
      end
      if bit = 3
        alter vt2 dc = on_level
        alter vtn2 dc = off_level
      end
      if bit = 4
        alter vt1 dc = on_level
        alter vtn1 dc = off_level
      end
      if bit = 5
        alter vt0 dc = on_level
        alter vtn0 dc = off_level
      end
      let bit = bit + 1
      let weight = weight/2
    end
    op

    * saturation margin of every stack and cascode, in mV
    let m = vector(24)
    let m[0] = @n.xcore.xm11.nsg13_hv_nmos[vds] - @n.xcore.xm11.nsg13_hv_nmos[vdss]
    let m[1] = @n.xcore.xmc1.nsg13_hv_nmos[vds] - @n.xcore.xmc1.nsg13_hv_nmos[vdss]
    let m[2] = @n.xcore.xma1.nsg13_hv_nmos[vds] - @n.xcore.xma1.nsg13_hv_nmos[vdss]
    let m[3] = @n.xcore.xmca.nsg13_hv_nmos[vds] - @n.xcore.xmca.nsg13_hv_nmos[vdss]
    let m[4] = @n.xcore.xmb1.nsg13_hv_nmos[vds] - @n.xcore.xmb1.nsg13_hv_nmos[vdss]
    let m[5] = @n.xcore.xmcb.nsg13_hv_nmos[vds] - @n.xcore.xmcb.nsg13_hv_nmos[vdss]
    let m[6] = @n.xcore.xta1.nsg13_hv_nmos[vds] - @n.xcore.xta1.nsg13_hv_nmos[vdss]
    let m[7] = @n.xcore.xtb1.nsg13_hv_nmos[vds] - @n.xcore.xtb1.nsg13_hv_nmos[vdss]
    let m[8] = @n.xcore.xsa5.nsg13_hv_nmos[vds] - @n.xcore.xsa5.nsg13_hv_nmos[vdss]
    let m[9] = @n.xcore.xsa0.nsg13_hv_nmos[vds] - @n.xcore.xsa0.nsg13_hv_nmos[vdss]
    let m[10] = @n.xcore.xsaf.nsg13_hv_nmos[vds] - @n.xcore.xsaf.nsg13_hv_nmos[vdss]
    let m[11] = @n.xcore.xsad.nsg13_hv_nmos[vds] - @n.xcore.xsad.nsg13_hv_nmos[vdss]
    let m[12] = @n.xcore.xsb5.nsg13_hv_nmos[vds] - @n.xcore.xsb5.nsg13_hv_nmos[vdss]
    let m[13] = @n.xcore.xsb0.nsg13_hv_nmos[vds] - @n.xcore.xsb0.nsg13_hv_nmos[vdss]
    let m[14] = @n.xcore.xsbf.nsg13_hv_nmos[vds] - @n.xcore.xsbf.nsg13_hv_nmos[vdss]
    let m[15] = @n.xcore.xsbd.nsg13_hv_nmos[vds] - @n.xcore.xsbd.nsg13_hv_nmos[vdss]
    let m[16] = @n.xref.xp1.nsg13_hv_pmos[vds] - @n.xref.xp1.nsg13_hv_pmos[vdss]
    let m[17] = @n.xref.xp3.nsg13_hv_pmos[vds] - @n.xref.xp3.nsg13_hv_pmos[vdss]
    let m[18] = @n.xref.xpc1.nsg13_hv_pmos[vds] - @n.xref.xpc1.nsg13_hv_pmos[vdss]
    let m[19] = @n.xref.xpc3.nsg13_hv_pmos[vds] - @n.xref.xpc3.nsg13_hv_pmos[vdss]
    let m[20] = @n.xref.xnb1.nsg13_hv_nmos[vds] - @n.xref.xnb1.nsg13_hv_nmos[vdss]
    let m[21] = @n.xref.xnp1.nsg13_hv_nmos[vds] - @n.xref.xnp1.nsg13_hv_nmos[vdss]
    let m[22] = @n.xcore.xsa4.nsg13_hv_nmos[vds] - @n.xcore.xsa4.nsg13_hv_nmos[vdss]
    let m[23] = @n.xcore.xsb4.nsg13_hv_nmos[vds] - @n.xcore.xsb4.nsg13_hv_nmos[vdss]
    let least = 1000*vecmin(m)
    let ramp_side = m
    let ramp_side[4] = 1
    let ramp_side[5] = 1
    let ramp_side[14] = 1
    let ramp_least = 1000*vecmin(ramp_side)
    let stacks = 1000*min(min(min(m[0], m[2]), min(m[4], m[6])), min(m[7], min(m[20], m[21])))
    let cascodes_a = 1000*min(min(min(m[1], m[3]), min(m[8], m[9])), min(min(m[10], m[11]), m[22]))
    let cascodes_b = 1000*min(min(min(m[5], m[12]), min(m[13], m[14])), min(m[15], m[23]))
    let p_side = 1000*min(min(m[16], m[17]), min(m[18], m[19]))
    let current[i] = -i(vref1)
    let margin[i] = least
    let ia_na = 1e9*current[i]
    let n1_v = v(xcore.n1)
    let sa_v = v(xcore.sa)
    let d1_v = v(d1)
    let db_v = v(db)
    let dump_v = v(dump)
    echo "supply $&supply V, code $&code: I_A $&ia_na nA, margins in mV: stacks $&stacks, cascodes of M1 and A $&cascodes_a, cascodes of B $&cascodes_b, P side $&p_side; M1 drain $&n1_v V, trim A drain $&sa_v V, D1 $&d1_v V, DUMP $&dump_v V, idle drain DB $&db_v V"
    if i = 6
      let ref_amp_na = 1e9*(-i(vsupa) - @n.xramp.xds.nsg13_hv_pmos[ids])
      echo "ref_amp_na = $&ref_amp_na"
    end
    if ramp_least < worst_ramp*1000
      let worst_ramp = ramp_least/1000
    end
    if least < worst_margin*1000
      let worst_margin = least/1000
    end
    let i = i + 1
    let c = c + 1
  end
  let s = s + 1
end

* figures: I_A spread over supply at each code, least margins, trim sums at 1.5 V
let c = 0
while c < 4
  let low = min(current[c], current[c+4])
  let low = min(low, current[c+8])
  let top = max(current[c], current[c+4])
  let top = max(top, current[c+8])
  let spread = 100*(top - low)/current[c+4]
  if spread > worst_drift
    let worst_drift = spread
  end
  let c = c + 1
end
let headroom_min_mv = 1000*worst_margin
let headroom_ramp_mv = 1000*worst_ramp
let ia_supply_pct = worst_drift
let ia_na = 1e9*current[6]
let range_low_pct = 100*(current[4]/current[6] - 1)
let range_high_pct = 100*(current[7]/current[6] - 1)
let step_pct = 100*(current[6]/current[5] - 1)
echo "headroom_min_mv = $&headroom_min_mv"
* ramp side alone, without MB, its cascode and XSBF on the idle drain DB
echo "headroom_ramp_mv = $&headroom_ramp_mv"
echo "ia_supply_pct = $&ia_supply_pct"
echo "ia_na = $&ia_na"
echo "trim_low_pct = $&range_low_pct"
echo "trim_high_pct = $&range_high_pct"
echo "trim_step_pct = $&step_pct"
.endc
.end
