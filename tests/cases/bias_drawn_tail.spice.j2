* bias_drawn_tail: tail current of the drawn sh_ota with both halves balanced
vdd   vdd  0  {vdd}
vr    vr   0  {{ reference }}
xdut  vdd  0  vr  vr  out  sh_ota
eout  out  0  xdut.o1  0  1

.control
set num_threads=1
op
let tail = 1e6 * @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id]
echo "tail_ua = $&tail"
.endc

.end
