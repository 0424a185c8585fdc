diecoa pulse response at the full trim code, from power-down, a repeated pulse and a long enable
.include $ROOT/cells/coa.sp
.include $ROOT/cells/diecoa.sp
.include $ROOT/benches/fixture.sp
* code 63 adds the whole dac current to the input, so its line's tail is largest here
.param code=63
.include $ROOT/benches/pulse.cir
