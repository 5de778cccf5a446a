  meas tran delay_{suffix} trig v({input}) val={input_level} {input_edge}=1 td=$&t1 targ v({output}) val={output_level} {edge}=1 td=$&t1
  meas tran transition_{suffix} trig v({output}) val={from} {edge}=1 td=$&t1 targ v({output}) val={to} {edge}=1 td=$&t1
  meas tran final_{suffix} find v({output}) at=$&finish
  meas tran supply_{suffix} integ i(vsupply) from=$&t1 to=$&finish
  meas tran load_{suffix} integ i(vload) from=$&t1 to=$&finish
  meas tran input_{suffix} integ i(vin) from=$&t1 to=$&finish
