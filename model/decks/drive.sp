model drive: Norton current and conversion admittance at fd_out, interstage drive and pair currents, 30 GHz in, both ranges
.include $ROOT/circuits/coils.spice
.include $ROOT/circuits/networks.spice
.include $ROOT/benches/fixture.spice

* each range opens with a 16-period window and an 8-period window with a driver base offset,
* then a 60 GHz test voltage on fd_out at four amplitudes, each as a cosine and as a sine
* for 0.5 ns with an 8-period window; the low range starts at 16.15 ns
* windows open 10 ns after the supply ramp, 8 ns after the range switch, 0.3 ns after the
* offset step and 0.2 ns after a test step, which the forced node follows within a few periods
* the largest amplitude reaches past the swing at the fast corners, where the cascode clips
.param offset=5m
vsup vsrc 0 pwl(0 0 1n {vdd})
iiref 0 iref pwl(0 0 1n {iref_ua*1u})
vrange rsrc 0 pwl(0 {vdd} 16.15n {vdd} 16.2n 0)
voffset da_in_p_core da_in_p pwl(0 0 11.55n 0 11.56n {offset} 12.15n {offset} 12.16n 0 24.7n 0 24.71n {offset} 25.3n {offset} 25.31n 0)
vamp amp 0 pwl(0 0 12.15n 0 12.16n 0.3 13.15n 0.3 13.16n 0.8 14.15n 0.8 14.16n 1.2 15.15n 1.2 15.16n 1.6 16.15n 1.6 16.16n 0 25.3n 0 25.31n 0.3 26.3n 0.3 26.31n 0.8 27.3n 0.8 27.31n 1.2 28.3n 1.2 28.31n 1.6 29.3n 1.6)
vcos cos 0 pwl(0 0 12.15n 0 12.16n 1 12.65n 1 12.66n 0 13.15n 0 13.16n 1 13.65n 1 13.66n 0 14.15n 0 14.16n 1 14.65n 1 14.66n 0 15.15n 0 15.16n 1 15.65n 1 15.66n 0 25.3n 0 25.31n 1 25.8n 1 25.81n 0 26.3n 0 26.31n 1 26.8n 1 26.81n 0 27.3n 0 27.31n 1 27.8n 1 27.81n 0 28.3n 0 28.31n 1 28.8n 1 28.81n 0)

* 0 dBm available from 100 ohm differential
venv env 0 pwl(0 0 1n 0 2n 1)
bsp sp 0 v={0.4472*v(env)*sin(6.283185307179586*30e9*time)}
bsn sn 0 v={-0.4472*v(env)*sin(6.283185307179586*30e9*time)}

xfix vsrc rsrc sp sn iref vcc in_p in_n range out_p out_n fixture
xcore vcc 0 iref range da_in_p_core da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out core
xnet in_p in_n out_p out_n vcc 0 da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out networks

* fd_out held at AC ground through 100 pF, which leaves its DC level to the T3 primary
* and settles within 2 ns of the ramp, with the test voltage behind it
chold fd_out hold 100p
vhold hold test 0
btest test 0 v={v(amp)*(v(cos)*cos(12.566370614359172*30e9*time)+(1-v(cos))*sin(12.566370614359172*30e9*time))}

.control
set num_threads=1
option method=gear reltol=5e-4
save v(fd_in_p) v(fd_in_n) v(fd_out) i(vhold) v.xcore.vprobe_p#branch v.xcore.vprobe_n#branch
tran 0.5p 29.3n 0 0.5p
let vd = v(fd_in_p) - v(fd_in_n)
let isource = i(vhold)
let iside_p = -v.xcore.vprobe_p#branch
let iside_n = -v.xcore.vprobe_n#branch
wrdata drive.txt vd isource iside_p iside_n v(fd_out)
.endc
.end
