* ideal stand-ins for the loop bench tests, under the kit's device names
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
gm d s g s 1m
ro d s 100k
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
gm s d s g 1m
ro d s 100k
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt sky130_fd_pr__nfet_01v8 d g s b
roff d s 100meg
.ends sky130_fd_pr__nfet_01v8

.temp 27
.param vdd=1.8
