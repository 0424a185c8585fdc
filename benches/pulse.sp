diecoa pulse response from power-down, a repeated pulse and a long enable
.include $ROOT/cells/coa.sp
.include $ROOT/cells/diecoa.sp
.include $ROOT/benches/fixture.sp
.param code=32
.include $ROOT/benches/pulse.cir
