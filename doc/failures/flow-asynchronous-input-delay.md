# flow: asynchronous inputs left without an input delay

The first constraints bounded test_en and lead only by set_max_delay and set_false_path -hold. OpenSTA timed
the bound, but check_setup warned that both ports lacked set_input_delay and that lead_sync[0]/D was an
unconstrained endpoint, because no clock launched the data into it. An input delay of 0 against clk now anchors
both ports. The max delay still replaces the setup and recovery checks on those paths, so the slack is
unchanged (4.3964 ns at the slow corner on lead), and check_setup reports nothing.
