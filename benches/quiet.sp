quiet: supply ramp, input terminated, a differential and a supply kick in each range
.include $ROOT/circuits/lodoubler.spice
.include $ROOT/benches/fixture.spice

* supply and reference together, range high, low from 31 ns
* 50 mV, 20 ps supply kicks at 24 ns and 54 ns excite the common-mode nodes
vsup vsrc 0 pwl(0 0 1n {vdd} 24n {vdd} 24.01n {vdd+0.05} 24.03n {vdd+0.05} 24.04n {vdd} 54n {vdd} 54.01n {vdd+0.05} 54.03n {vdd+0.05} 54.04n {vdd})
iiref 0 iref pwl(0 0 1n {iref_ua*1u})
vrange rsrc 0 pwl(0 {vdd} 31n {vdd} 31.05n 0)

* 20 mV, 20 ps differential kicks at 16 ns and 46 ns, a few mV at the driver bases
vsp sp 0 pwl(0 0 16n 0 16.01n 20m 16.03n 20m 16.04n 0 46n 0 46.01n 20m 46.03n 20m 46.04n 0)
vsn sn 0 pwl(0 0 16n 0 16.01n -20m 16.03n -20m 16.04n 0 46n 0 46.01n -20m 46.03n -20m 46.04n 0)

xfix vsrc rsrc sp sn iref vcc in_p in_n range out_p out_n fixture
xdut in_p in_n out_p out_n vcc 0 iref range lodoubler

* 0.6 ps keeps eight samples a period at 200 GHz; it reads the same decays as 0.4 ps
.control
set num_threads=1
option method=gear reltol=1e-4
save v(out_p) v(out_n) v(xdut.da_in_p) v(xdut.da_in_n) v(xdut.da_out_p) v(xdut.da_out_n) v(xdut.fd_out) v(xdut.xcore.vcas_da)
tran 0.5p 61n 0 0.6p
let vd = v(out_p) - v(out_n)
let vin = v(xdut.da_in_p) - v(xdut.da_in_n)
let vdrv = v(xdut.da_out_p) - v(xdut.da_out_n)
let vcm = (v(xdut.da_out_p) + v(xdut.da_out_n)) / 2
let vfd = v(xdut.fd_out)
let vcas = v(xdut.xcore.vcas_da)
wrdata quiet.txt vd vin vdrv vcm vfd vcas
.endc
.end
