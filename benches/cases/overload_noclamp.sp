Siclide whole circuit with the clamp held in power-down, overload for 20 us, then 0.5 FS
* The copy of the top level is made by make cases, with the clamp's PD pin tied to VDD.
.include build/cases/siclide_clamp_pd.spice
.include benches/fixtures/macro.inc
.param over=1.1

* INPUT
* RST falls near 4 us, so the loop converts the overload for 20 us before the return at 24 us.
vinp INPS 0 pwl(0 {vcm + over/2} 24u {vcm + over/2} 24.01u {vcm + 0.25})
vinn INNS 0 pwl(0 {vcm - over/2} 24u {vcm - over/2} 24.01u {vcm - 0.25})
vpd PDS 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

.include benches/cases/step_record.inc
.end
