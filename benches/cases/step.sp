Siclide whole circuit, input step from -span to +span
.include spice/siclide.spice
.include benches/fixtures/macro.inc
.param span=1.0

* INPUT
* RST falls near 4 us, so the loop converts -span for 20 us before the step at 24 us.
vinp INPS 0 pwl(0 {vcm - span/2} 24u {vcm - span/2} 24.01u {vcm + span/2})
vinn INNS 0 pwl(0 {vcm + span/2} 24u {vcm + span/2} 24.01u {vcm - span/2})
vpd PDS 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

.include benches/cases/step_record.inc
.end
