* drawn core: driver, doubler and bias cell

.include driver.spice
.include doubler.spice
.include bias.spice

.subckt core vcc gnd iref range da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out
xdrv da_in_p da_in_n da_out_p da_out_n cas_da nt rng vb_da vcc gnd driver
xdbl fd_in_p fd_in_n fd_out cas_fd gnd doubler
xbias vcc gnd iref range nt rng vb_da vb_fd vcas_da vcas_fd bias

* driver cascode bases, fed at the row through 590 ohm and bypassed on the bias side
* a bypass reached through the strap resonates with the row's negative common-mode resistance
xcbda vcas_da gnd cap_cmim w=20u l=20u
xrfda vcas_da cas_da gnd rppd w=1u l=2u

* doubler cascode base bypass, placed at the centre of the cascode row
* the series resistor keeps the base impedance from looking like a bare inductance at 100 GHz
xrffd vcas_fd cas_fd gnd rppd w=1u l=2u
xcbfd cas_fd cdfd cap_cmim w=20u l=20u
xrdfd cdfd gnd gnd rsil w=2u l=1u
.ends core
