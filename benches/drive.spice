* Hamper bench drive

* supply and bias
* The bench drivers have a supply of their own, so that vdd carries only the IP's current.
vdd vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}
vss vss 0 0
ibias vdd ibias 20u

* LNA stand-in, 250 ohm and 20 fF a side
rsource_p src_p inp 250
rsource_n src_n inn 250
cload_p inp vss 20f
cload_n inn vss 20f

* phases and symbol clock through kit inverters
* Each source drives the complement, so that the inverter gives the phase with real edges.
vph0 ph0_b 0 pulse(0 {vdd} {period} {edge} {edge} {period-edge} {2*period})
vph90 ph90_b 0 pulse(0 {vdd} {3*period/2} {edge} {edge} {period-edge} {2*period})
vph180 ph180_b 0 pulse(0 {vdd} 0 {edge} {edge} {period-edge} {2*period})
vph270 ph270_b 0 pulse(0 {vdd} {period/2} {edge} {edge} {period-edge} {2*period})
vclk clk_b 0 pulse(0 {vdd} {td+period/2} {edge} {edge} {period/2-edge} {period})
xph0 ph0 ph0_b vdd_drive vss sg13g2_inv_4
xph90 ph90 ph90_b vdd_drive vss sg13g2_inv_4
xph180 ph180 ph180_b vdd_drive vss sg13g2_inv_4
xph270 ph270 ph270_b vdd_drive vss sg13g2_inv_4
xclk clk clk_b vdd_drive vss sg13g2_inv_4

* reset released between clock edges
vreset rst_b 0 pwl(0 {vdd*reset_at_start} {release} {vdd*reset_at_start} {release+edge} 0)
xreset rst_n rst_b vdd_drive vss sg13g2_inv_1
