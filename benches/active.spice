* Front end held in Active, for small-signal benches

* Supply and reference
Vdd vdd 0 {vdd}
Vref vref_src 0 {vdd/2}
Rref vref_src vref 1k
Cref vref 0 100p

* Controls of the Active phase through the sequencer's 1 kOhm, clock stopped low
* The controls come from the IP's own supply, as the sequencer's outputs do
Vhigh ctl_high vdd 0
Rbias_en ctl_high bias_en 1k
Ramp_en ctl_high amp_en 1k
Rconn ctl_high conn 1k
Rhold hold vss 1k
Rcal cal vss 1k
Rclk clk vss 50

* Oscillator stopped, its output loaded by the route to the sequencer's clock mux
Rosc_en osc_en vss 1k
Cclk_osc clk_osc vss 50f

* Transducer, driven by the bench's Vs at src
Xdisc src pin disc

* The front end's 5 pF load; each bench places the front end itself
Vss vss 0 0
Cload out 0 5p

* DC path for inn, with Rtrim from the bench's inn
* Nothing calibrates here, so 1 GOhm to a searched source sets out at vref; its pole lies below 10 Hz.
Vtrim trim 0 0.45
