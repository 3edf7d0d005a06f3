* drawn core: driver, doubler and bias cell

.include driver.spice
.include doubler.spice
.include bias.spice

.subckt core vcc gnd iref range da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out
xdrv da_in_p da_in_n da_out_p da_out_n cas_da nt rng vb_da vcc gnd driver
xdbl fd_in_p fd_in_n fd_out cas_fd gnd doubler
xbias vcc gnd iref range nt rng vb_da vb_fd vcas_da vcas_fd bias

* cascode base bypass, placed at the centre of each cascode row
* the series resistor keeps the base impedance from looking like a bare inductance at 100 GHz
* the driver's is 107 ohm because 25 pH of strap made its common mode unstable with 8 ohm
xrfda vcas_da cas_da gnd rppd w=1u l=2u
xcbda cas_da cdda cap_cmim w=20u l=20u
xrdda cdda gnd gnd rsil w=1u l=14u
xrffd vcas_fd cas_fd gnd rppd w=1u l=2u
xcbfd cas_fd cdfd cap_cmim w=20u l=20u
xrdfd cdfd gnd gnd rsil w=2u l=1u
.ends core
