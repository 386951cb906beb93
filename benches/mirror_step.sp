Mirror core trim steps, every TRIM code at the 120 uA feed of code 15, range 1

* SUPPLY AND FEED
VDDS VDDS 0 {vdd}
IFEED FEED 0 dc 120u

* CASCODE BIAS
* A fixed 1.6 V below the supply leaves the units 0.4 V or more of drain-source voltage at the
* slow corner and the diode cascode 0.2 V or more at the fast one.
VVCP VCP 0 {vdd - 1.6}

* TRIM-LEG CASCODE GATES
* An on leg gets VCP and an off leg VDDS, as the trim switches of the source mirror do.
VCG5 CG_T5 0 {vdd}
VCG4 CG_T4 0 {vdd}
VCG3 CG_T3 0 {vdd}
VCG2 CG_T2 0 {vdd}
VCG1 CG_T1 0 {vdd}
VCG0 CG_T0 0 {vdd}
VCGHALF CG_HALF 0 {vdd}

* DRAIN PARKING OFF
VBIAS_ON BIAS_ON 0 {vdd}

* OUTPUT HELD AT THE REFERENCE
VOUT OUT 0 {vdd/2}

XCORE VDDS 0 FEED VCP CG_T5 CG_T4 CG_T3 CG_T2 CG_T1 CG_T0 CG_HALF OUT BIAS_ON mirror_core
.nodeset v(FEED)={vdd-1.1}

.control
set num_threads=1
op
let vdd_now = v(vdds)
let vcp_now = v(vcp)
set vdd_value = "$&vdd_now"
set vcp_value = "$&vcp_now"
setplot new
set keep = $curplot
let vd = $vdd_value
let vc = $vcp_value
let ratio = vector(64)
let k = 0

* TRIM SWEEP
foreach b5 0 1
 foreach b4 0 1
  foreach b3 0 1
   foreach b2 0 1
    foreach b1 0 1
     foreach b0 0 1
      let gate = vd - $b0 * (vd - vc)
      alter vcg0 dc = gate
      let gate = vd - $b1 * (vd - vc)
      alter vcg1 dc = gate
      let gate = vd - $b2 * (vd - vc)
      alter vcg2 dc = gate
      let gate = vd - $b3 * (vd - vc)
      alter vcg3 dc = gate
      let gate = vd - $b4 * (vd - vc)
      alter vcg4 dc = gate
      let gate = vd - $b5 * (vd - vc)
      alter vcg5 dc = gate
      op
      set last = $curplot
      setplot $keep
      let ratio[k] = {$last}.vout#branch / 120e-6
      destroy $last
      let k = k + 1
     end
    end
   end
  end
 end
end

* CHECKS AND FIGURES
* The ratio runs from 0.92125 - 0.08 to 0.92125 + 0.0775 with TRIM; a current far outside that
* span means a leg or the diode is off, and no step is printed.
let ok = 1
if k < 64
  let ok = 0
end
if minimum(ratio) < 0.75
  let ok = 0
end
if maximum(ratio) > 1.1
  let ok = 0
end
if ok > 0
  let step = 100 * (ratio[1,63] - ratio[0,62])
  let step_min = minimum(step)
  let step_max = maximum(step)
  let ratio_low = 100 * (ratio[0] - 1)
  let ratio_high = 100 * (ratio[63] - 1)
  echo "step_pct = $&step_min"
  echo "step_pct = $&step_max"
  echo "step_min_pct = $&step_min"
  echo "step_max_pct = $&step_max"
  echo "ratio_low_pct = $&ratio_low"
  echo "ratio_high_pct = $&ratio_high"
else
  echo "step_pct = failed"
end
.endc

.end
