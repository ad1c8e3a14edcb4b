Siclide whole circuit, DC input near full scale
.include spice/siclide.spice
.include benches/fixtures/macro.inc

* vin is set by --at, in full-scale units.
vinp INPS 0 {vcm + vin/2}
vinn INNS 0 {vcm - vin/2}
vpd PDS 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

.include benches/fixtures/dc_record.inc
.end
