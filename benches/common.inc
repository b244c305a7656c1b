* Mitpix bench environment

* channel
.include $ROOT/design/core.spice
.include $ROOT/design/channel.spice
.include $ROOT/benches/channel_env.inc

* global threshold
VTHS vthr_src 0 {vthr_level}

* trim code held on pins
VT5 trim5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
VT4 trim4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
VT3 trim3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT2 trim2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1 trim1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0 trim0_src 0 {vdd*(code-2*floor(code/2))}
