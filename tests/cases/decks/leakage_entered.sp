sky130_fd_sc_hd__mux2i_1 supply power 90 to 100 ns after entering each input state from its complement, against the operating point

* tt section of sky130.lib.spice
* tt section of sky130.lib.spice
.param mc_mm_switch=0
.param mc_pr_switch=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.temp 25
.option seed=1
.option noinit klu method=gear reltol=1e-4 abstol=1e-16 gmin=1e-15
.param a0_from=0 a0_to=0 a1_from=0 a1_to=0 s_from=0 s_to=0
vsupply supply 0 1.8
va0 A0 0 pwl(0 'a0_from' 1n 'a0_from' 1.02n 'a0_to')
va1 A1 0 pwl(0 'a1_from' 1n 'a1_from' 1.02n 'a1_to')
vs S 0 pwl(0 's_from' 1n 's_from' 1.02n 's_to')
xdut A0 A1 S 0 0 supply supply Y sky130_fd_sc_hd__mux2i_1
.control
let state = 0
while state < 8
  let level_a0 = 1.8 * floor(state / 4)
  let level_a1 = 1.8 * (floor(state / 2) - 2 * floor(state / 4))
  let level_s = 1.8 * (state - 2 * floor(state / 2))
  let other_a0 = 1.8 - level_a0
  let other_a1 = 1.8 - level_a1
  let other_s = 1.8 - level_s
  alterparam a0_to = $&level_a0
  alterparam a1_to = $&level_a1
  alterparam s_to = $&level_s
  alterparam a0_from = $&level_a0
  alterparam a1_from = $&level_a1
  alterparam s_from = $&level_s
  reset
  op
  let operating = -1.8 * i(vsupply)
  echo state A0 $&level_a0 A1 $&level_a1 S $&level_s operating_point_w $&operating
  alterparam a0_from = $&other_a0
  alterparam a1_from = $&other_a1
  alterparam s_from = $&other_s
  reset
  tran 1e-10 1e-7
  meas tran current avg i(vsupply) from=9e-8 to=1e-7
  let entered = -1.8 * current
  echo entered_w $&entered
  destroy all
  let state = state + 1
end
quit
.endc
.end
