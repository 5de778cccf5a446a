  meas tran final_first find v({output}) at=$&t2
  meas tran final_second find v({output}) at=$&finish
  meas tran supply_first integ i(vsupply) from=$&t1 to=$&t2
  meas tran supply_second integ i(vsupply) from=$&t2 to=$&finish
  meas tran load_first integ i(vload) from=$&t1 to=$&t2
  meas tran load_second integ i(vload) from=$&t2 to=$&finish
  meas tran input_first integ i(vin) from=$&t1 to=$&t2
  meas tran input_second integ i(vin) from=$&t2 to=$&finish
