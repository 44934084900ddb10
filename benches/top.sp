dalsine top: reset, calibration and the 20.5 mhz tone

.include $ROOT/benches/top_bench.inc
.include $ROOT/benches/dalsine_dut.inc
.end
