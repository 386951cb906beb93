S-to-F current ratio of the DAC core at code 4 of range 1 and code 15 of range 2

* BIAS
* A 4 uA reference unit current, with VGN servoed so that the reference drain sits at 1.2 V
* as the gate-line amplifier holds it in the channel.
VVSS VSS 0 0
VVCN VCN 0 1.5
IREF 0 IREF dc 4u
BVGN VGN 0 v = min(1.4, max(0, 0.7 + 20 * (v(IREF) - 1.2)))

* SELECTED GROUPS (CG at VCN when on)
VA0 CG_A0 0 0
VA1 CG_A1 0 0
VA2 CG_A2 0 1.5
VA3 CG_A3 0 0
VB0 CG_B0 0 0
VB1 CG_B1 0 0
VB2 CG_B2 0 1.5
VB3 CG_B3 0 0
VC0 CG_C0 0 0
VC1 CG_C1 0 0
VC2 CG_C2 0 0
VC3 CG_C3 0 0

* BRANCH OUTPUTS HELD AT MID-COMPLIANCE
VS S_CASC 0 2.5
VF F_CASC 0 2.5

XDAC CG_A0 CG_A1 CG_A2 CG_A3 CG_B0 CG_B1 CG_B2 CG_B3 CG_C0 CG_C1 CG_C2 CG_C3 VGN VCN S_CASC F_CASC IREF VSS dac_core

.control
set num_threads=1

* code 4, range 1: A2 and B2, 8 units a branch
op
let s4 = -i(vs)
let f4 = -i(vf)
let error4 = 100 * abs(s4 / f4 - 1)
echo "code 4: S $&s4 A, F $&f4 A"
if abs(f4 - 32e-6) < 4e-6
  echo "sf_error_code4_pct = $&error4"
else
  echo "sf_error_code4_pct = failed"
end

* code 15, range 2: every group, 60 units a branch
alter va0 dc = 1.5
alter va1 dc = 1.5
alter va3 dc = 1.5
alter vb0 dc = 1.5
alter vb1 dc = 1.5
alter vb3 dc = 1.5
alter vc0 dc = 1.5
alter vc1 dc = 1.5
alter vc2 dc = 1.5
alter vc3 dc = 1.5
op
let s15 = -i(vs)
let f15 = -i(vf)
let error15 = 100 * abs(s15 / f15 - 1)
echo "code 15: S $&s15 A, F $&f15 A"
if abs(f15 - 240e-6) < 30e-6
  echo "sf_error_code15_pct = $&error15"
else
  echo "sf_error_code15_pct = failed"
end
.endc

.end
