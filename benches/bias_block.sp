Areto bias alone: supply power with the OTA's bias diode on ib1, settled after PD release

Vsupply vdd 0 {vdd}

* PD released at 100 ns through 1 kohm, 1 ns edges
Vpd pd_source 0 pulse({vdd} 0 100n 1n 1n 10u 20u)
Vpdb pd_b_source 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
Rpd pd_source pd 1k
Rpdb pd_b_source pd_b 1k

* ib1 feeds the OTA's diode MB1, and ib2 is left open as in the converter.
xmb1 ib1 ib1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1

xdut ib1 ib2 pd pd_b vdd 0 bias

.control
set num_threads=1
save i(vsupply) v(vdd) v(ib1)
tran 0.5n 2u 0 2n
let supply = -1
let rail = -1
meas tran supply avg i(vsupply) from=1.8u to=2u
meas tran rail avg v(vdd) from=1.8u to=2u
if (supply eq -1) or (rail eq -1)
  echo "bias_block: the supply measure failed, no figure"
  quit 1
end
let power = -supply * rail * 1e6
echo "power_uw = $&power"
.endc
.end
