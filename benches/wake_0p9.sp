Siclide wake-up from a long power-down, 0.9 FS DC input
.include spice/siclide.spice
.include benches/fixtures/macro.inc
.param vin=0.9

vinp INPS 0 {vcm + vin/2}
vinn INNS 0 {vcm - vin/2}

.include benches/fixtures/wake_record.inc
.end
