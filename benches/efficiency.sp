efficiency: low range at 50 uA, with its losses
.include spice/bias.sp
.include spice/ota.sp
.include spice/vco.sp
.include spice/driver.sp
.include spice/tile.sp
.include spice/labile_tile.sp
.include benches/fixture.sp
.param load_ua=50
.include benches/steady.sp
.end
