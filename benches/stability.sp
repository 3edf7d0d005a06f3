stability: driver four-port S-parameters, both ranges
.include $ROOT/circuits/coils.spice

* supply, reference and range
vsup vcc 0 {vdd}
.param iref_ua=100 iref_shunt=100k
iiref 0 iref {iref_ua*1u}
riref iref 0 {iref_shunt}
vrange rsrc 0 {vdd}
rrange rsrc range 1k

* T1 and T2 centre taps as in the top level, T2 primary tap through 12 ohm
xct1 vb_da 0 cap_cmim w=18u l=18u
xrt2 vcc ct2p 0 rsil w=2u l=2.2u
xct2p ct2p 0 cap_cmim w=40u l=40u
xct2s vb_fd 0 cap_cmim w=18u l=18u

* bias tees at the four driver ports
lbip da_in_p vb_da 100n
lbin da_in_n vb_da 100n
lbop da_out_p ct2p 100n
lbon da_out_n ct2p 100n
cbip pin_p da_in_p 10p
cbin pin_n da_in_n 10p
cbop pout_p da_out_p 10p
cbon pout_n da_out_n 10p
v1 pin_p 0 dc 0 ac 1 portnum 1 z0 50
v2 pin_n 0 dc 0 ac 1 portnum 2 z0 50
v3 pout_p 0 dc 0 ac 1 portnum 3 z0 50
v4 pout_n 0 dc 0 ac 1 portnum 4 z0 50

* doubler held quiescent, output tank replaced by a choke
lbfp fd_in_p vb_fd 100n
lbfn fd_in_n vb_fd 100n
lbfo fd_out vcc 100n

xdut vcc 0 iref range da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out core

.control
set num_threads=1
sp lin 100 1g 100g
wrdata stability_high.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
alter vrange dc=0
sp lin 100 1g 100g
wrdata stability_low.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
