* two-level netlist with known waveforms
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.include cells.spice
vsupply vdd 0 {vdd}
XDUT in out VDD gnd amp
+ gain = 2
* follower between the outputs
xhv out gnd vddh 0 sg13_hv_nmos w=1u l=0.45u ; d g s b
xload out 0 cap_cmim w=10u l=10u
.control
save all
tran 1n 4n
.endc
.end
