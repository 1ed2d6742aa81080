pocband ota loop gain with the switched-capacitor load at static phases
.param vsw = 0
.include $ROOT/benches/ota_loop.inc
.end
