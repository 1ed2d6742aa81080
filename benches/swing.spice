pocband ota loop gain with each output held 0.3 V from vcm
.param vsw = 0.6
.include $ROOT/benches/ota_loop.inc
.end
