  meas tran delay_first trig v({input}) val={input_rise} rise=1 td=$&t1 targ v({output}) val={output_first} {edge_first}=1 td=$&t1
  meas tran transition_first trig v({output}) val={from_first} {edge_first}=1 td=$&t1 targ v({output}) val={to_first} {edge_first}=1 td=$&t1
  meas tran delay_second trig v({input}) val={input_fall} fall=1 td=$&t2 targ v({output}) val={output_second} {edge_second}=1 td=$&t2
  meas tran transition_second trig v({output}) val={from_second} {edge_second}=1 td=$&t2 targ v({output}) val={to_second} {edge_second}=1 td=$&t2
