convert: vout error at 50 uA
.include spice/bias.sp
.include spice/ota.sp
.include spice/vco.sp
.include spice/driver.sp
.include spice/tile.sp
.include spice/labile_tile.sp
.include benches/fixture.sp
.param load_ua=50

* the rows that must be met take a 0.5 ns bound, under which these runs finish at every
* corner where 1 ns stopped on the nan; the other benches keep 1 ns for their cost
.param tmax=0.5n
.include benches/steady.sp
.end
