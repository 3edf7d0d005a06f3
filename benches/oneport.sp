oneport: impedance at fd_out and at the doubler's cascode base, quiescent, both ranges
.include $ROOT/circuits/coils.spice
.include $ROOT/circuits/networks.spice
.include $ROOT/benches/fixture.spice

vsup vsrc 0 {vdd}
iiref 0 iref {iref_ua*1u}
vrange rsrc 0 {vdd}
vsp sp 0 0
vsn sn 0 0

* 1 A probes, one at a time, so that each node voltage reads the node's impedance in ohm
iout 0 fd_out dc 0 ac 1
icas 0 cas_fd dc 0 ac 0

xfix vsrc rsrc sp sn iref vcc in_p in_n range out_p out_n fixture
xcore vcc 0 iref range da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out cas_fd core_probe
xnet in_p in_n out_p out_n vcc 0 da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out networks

* the sweep starts at DC, where every impedance is real
.control
set num_threads=1
ac lin 2001 0 200g
wrdata oneport_fd_out_high.txt v(fd_out)
alter iout acmag=0
alter icas acmag=1
ac lin 2001 0 200g
wrdata oneport_cas_fd_high.txt v(cas_fd)
alter vrange dc=0
ac lin 2001 0 200g
wrdata oneport_cas_fd_low.txt v(cas_fd)
alter iout acmag=1
alter icas acmag=0
ac lin 2001 0 200g
wrdata oneport_fd_out_low.txt v(fd_out)
.endc
.end
