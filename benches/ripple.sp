ripple: vout peak to peak at 100 uA
.include spice/bias.sp
.include spice/ota.sp
.include spice/vco.sp
.include spice/driver.sp
.include spice/tile.sp
.include spice/labile_tile.sp
.include benches/fixture.sp
.param load_ua=100
.include benches/steady.sp
.end
