# naplo_logic: clearing run never reached OFF

Writing CTRL with run cleared closed the gate, but the oscillator was never powered down and STATUS kept showing the standby state (logic bench, registers case, Verilator).

The stop had priority over the state machine and sent it to CLOSE with a new four-cycle timer on every cycle in which run was low, so CLOSE's own transition to OFF never ran.

The stop now applies only outside CLOSE, and CLOSE goes to OFF when run is low. The registers case now sees pd rise four clk80 cycles after out_en falls, and a cold start once run is set again.
