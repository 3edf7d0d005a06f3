model drive: Norton current and conversion admittance at fd_out, interstage drive and pair currents, 28.5 to 32 GHz in, both ranges
.include $ROOT/circuits/coils.spice
.include $ROOT/circuits/networks.spice
.include $ROOT/benches/fixture.spice

* each range opens at 30 GHz with a 16-period window and an 8-period window with a driver
* base offset, then a 60 GHz test voltage on fd_out at four amplitudes, each as a cosine and
* as a sine for 0.5 ns with an 8-period window, then 16-period windows at 28.5 and 32 GHz in
* with phase-continuous steps; the low range starts at 18.9 ns
* windows open 10 ns after the supply ramp, 8 ns after the range switch, 0.8 ns after a
* frequency step, 0.3 ns after the offset step and 0.2 ns after a test step, which the forced
* node follows within a few periods
* the largest amplitude reaches past the swing at the fast corners, where the cascode clips
.param offset=5m
.param ta=16.15n tb=17.55n tc=18.9n td=32.05n te=33.45n tend=34.8n
.param ca={30g*ta} cb={ca+28.5g*(tb-ta)} cc={cb+32g*(tc-tb)} cd={cc+30g*(td-tc)} ce={cd+28.5g*(te-td)} cend={ce+32g*(tend-te)}
vsup vsrc 0 pwl(0 0 1n {vdd})
iiref 0 iref pwl(0 0 1n {iref_ua*1u})
vrange rsrc 0 pwl(0 {vdd} 18.9n {vdd} 18.95n 0)
voffset da_in_p_core da_in_p pwl(0 0 11.55n 0 11.56n {offset} 12.15n {offset} 12.16n 0 27.45n 0 27.46n {offset} 28.05n {offset} 28.06n 0)
vamp amp 0 pwl(0 0 12.15n 0 12.16n 0.3 13.15n 0.3 13.16n 0.8 14.15n 0.8 14.16n 1.2 15.15n 1.2 15.16n 1.6 16.15n 1.6 16.16n 0 28.05n 0 28.06n 0.3 29.05n 0.3 29.06n 0.8 30.05n 0.8 30.06n 1.2 31.05n 1.2 31.06n 1.6 32.05n 1.6 32.06n 0)
vcos cos 0 pwl(0 0 12.15n 0 12.16n 1 12.65n 1 12.66n 0 13.15n 0 13.16n 1 13.65n 1 13.66n 0 14.15n 0 14.16n 1 14.65n 1 14.66n 0 15.15n 0 15.16n 1 15.65n 1 15.66n 0 28.05n 0 28.06n 1 28.55n 1 28.56n 0 29.05n 0 29.06n 1 29.55n 1 29.56n 0 30.05n 0 30.06n 1 30.55n 1 30.56n 0 31.05n 0 31.06n 1 31.55n 1 31.56n 0)

* 0 dBm available from 100 ohm differential
vph cyc 0 pwl(0 0 {ta} {ca} {tb} {cb} {tc} {cc} {td} {cd} {te} {ce} {tend} {cend})
venv env 0 pwl(0 0 1n 0 2n 1)
bsp sp 0 v={0.4472*v(env)*sin(6.283185307179586*v(cyc))}
bsn sn 0 v={-0.4472*v(env)*sin(6.283185307179586*v(cyc))}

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
tran 0.5p 34.8n 0 0.5p
let vd = v(fd_in_p) - v(fd_in_n)
let isource = i(vhold)
let iside_p = -v.xcore.vprobe_p#branch
let iside_n = -v.xcore.vprobe_n#branch
wrdata drive.txt vd isource iside_p iside_n v(fd_out)
.endc
.end
