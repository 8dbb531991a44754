* Hamper slot decoder

.subckt hamper_decoder PH0 PH90 PH180 PH270 CLK INT0 INT1 INT2 INT3 INTB0 INTB1 INTB2 INTB3
+ RSTB0 RSTB1 RSTB2 RSTB3 SELA SELAB SELB SELBB STROBE VDD VSS

* Split the clock
* Both latch nodes are pushed by inverters weaker than the latch, the complement
* straight from CLK and the true side one gate later. Neither push flips the latch
* alone, so both nodes switch together on either edge when the true side arrives.
XSPAN split_a CLK VSS VSS sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u $ delays the true side by one gate, light load on CLK
XSPAP split_a CLK VDD VDD sg13_lv_pmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u $ delays the true side by one gate, light load on CLK
XSPBN latch_t split_a VSS VSS sg13_lv_nmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u $ pushes the true side, weaker than the latch
XSPBP latch_t split_a VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=2 ad=0.684p as=1.224p pd=4.36u ps=8.56u $ pushes the true side, weaker than the latch
XSPCN latch_c CLK VSS VSS sg13_lv_nmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u $ pushes the complement, weaker than the latch
XSPCP latch_c CLK VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=2 ad=0.684p as=1.224p pd=4.36u ps=8.56u $ pushes the complement, weaker than the latch
XSPKTN latch_t latch_c VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.680p as=0.680p pd=4.68u ps=4.68u $ latch, holds each side until both push
XSPKTP latch_t latch_c VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.760p as=1.360p pd=4.76u ps=9.36u $ latch, holds each side until both push
XSPKCN latch_c latch_t VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.680p as=0.680p pd=4.68u ps=4.68u $ latch, holds each side until both push
XSPKCP latch_c latch_t VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.760p as=1.360p pd=4.76u ps=9.36u $ latch, holds each side until both push
XSPDTN clk_t latch_c VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=7.36u $ buffers the latch for the resets, the mux and the strobe end
XSPDTP clk_t latch_c VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.140p as=2.040p pd=6.76u ps=13.36u $ buffers the latch for the resets, the mux and the strobe end
XSPDCN clk_c latch_t VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=7.36u $ buffers the latch for the resets and the mux
XSPDCP clk_c latch_t VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.140p as=2.040p pd=6.76u ps=13.36u $ buffers the latch for the resets and the mux

* Buffer the phases
* Two inverters delay each phase about as much as the split clock, so that the phase
* windows move with the clock paths over the corners.
XPH0AN ph0_n PH0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ light load on the phase input
XPH0AP ph0_n PH0 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ light load on the phase input
XPH0BN ph0_d ph0_n VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ drives the phase windows
XPH0BP ph0_d ph0_n VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.680p as=0.680p pd=4.68u ps=4.68u $ drives the phase windows
XPH90AN ph90_n PH90 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ light load on the phase input
XPH90AP ph90_n PH90 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ light load on the phase input
XPH90BN ph90_d ph90_n VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ drives the phase windows
XPH90BP ph90_d ph90_n VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.680p as=0.680p pd=4.68u ps=4.68u $ drives the phase windows
XPH180AN ph180_n PH180 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ light load on the phase input
XPH180AP ph180_n PH180 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ light load on the phase input
XPH180BN ph180_d ph180_n VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ drives the phase windows
XPH180BP ph180_d ph180_n VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.680p as=0.680p pd=4.68u ps=4.68u $ drives the phase windows
XPH270AN ph270_n PH270 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ light load on the phase input
XPH270AP ph270_n PH270 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ light load on the phase input
XPH270BN ph270_d ph270_n VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ drives the phase windows
XPH270BP ph270_d ph270_n VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.680p as=0.680p pd=4.68u ps=4.68u $ drives the phase windows

* Delay the slot boundaries
* Three inverters from each latch node give the boundary clocks, so that every slot
* opens on a rising latch node. The resets end on the buffered latch, about two gate
* delays ahead of the slot they clear.
XBTAN bt_1 latch_c VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ delay stage, light load on the latch
XBTAP bt_1 latch_c VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ delay stage, light load on the latch
XBTBN bt_2 bt_1 VSS VSS sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u $ delay stage
XBTBP bt_2 bt_1 VDD VDD sg13_lv_pmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u $ delay stage
XBTCN edge_t bt_2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=7.36u $ drives four steering gates and the strobe gate
XBTCP edge_t bt_2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.140p as=2.040p pd=6.76u ps=13.36u $ drives four steering gates and the strobe gate
XBCAN bc_1 latch_t VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ delay stage, light load on the latch
XBCAP bc_1 latch_t VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ delay stage, light load on the latch
XBCBN bc_2 bc_1 VSS VSS sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u $ delay stage
XBCBP bc_2 bc_1 VDD VDD sg13_lv_pmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u $ delay stage
XBCCN edge_c bc_2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=7.36u $ drives four steering gates and the strobe gate
XBCCP edge_c bc_2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.140p as=2.040p pd=6.76u ps=13.36u $ drives four steering gates and the strobe gate

* Steer the integrators
* Slot k is the clock level of slot k within a phase window that spans it with
* margin, so only the boundary clocks move a boundary. The buffered PH(k+180)
* stands in for the complement of PH(k).
XIN0PA INT0 edge_c xin0_p VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.760p as=1.360p pd=4.76u ps=9.36u $ series pair, turns the steering NMOS on late
XIN0PB xin0_p ph180_d VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.760p as=1.360p pd=4.76u ps=9.36u $ series pair, turns the steering NMOS on late
XIN0NA INT0 edge_c VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ turns the steering NMOS off fast
XIN0NB INT0 ph180_d VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ turns the steering NMOS off fast
XIN1PA INT1 edge_t xin1_p VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.760p as=1.360p pd=4.76u ps=9.36u $ series pair, turns the steering NMOS on late
XIN1PB xin1_p ph270_d VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.760p as=1.360p pd=4.76u ps=9.36u $ series pair, turns the steering NMOS on late
XIN1NA INT1 edge_t VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ turns the steering NMOS off fast
XIN1NB INT1 ph270_d VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ turns the steering NMOS off fast
XIN2PA INT2 edge_c xin2_p VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.760p as=1.360p pd=4.76u ps=9.36u $ series pair, turns the steering NMOS on late
XIN2PB xin2_p ph0_d VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.760p as=1.360p pd=4.76u ps=9.36u $ series pair, turns the steering NMOS on late
XIN2NA INT2 edge_c VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ turns the steering NMOS off fast
XIN2NB INT2 ph0_d VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ turns the steering NMOS off fast
XIN3PA INT3 edge_t xin3_p VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.760p as=1.360p pd=4.76u ps=9.36u $ series pair, turns the steering NMOS on late
XIN3PB xin3_p ph90_d VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.760p as=1.360p pd=4.76u ps=9.36u $ series pair, turns the steering NMOS on late
XIN3NA INT3 edge_t VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ turns the steering NMOS off fast
XIN3NB INT3 ph90_d VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ turns the steering NMOS off fast
XIP0NA INTB0 edge_t xip0_n VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ series pair, turns the steering PMOS on late
XIP0NB xip0_n ph0_d VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ series pair, turns the steering PMOS on late
XIP0PA INTB0 edge_t VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=7.36u $ turns the steering PMOS off fast
XIP0PB INTB0 ph0_d VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=7.36u $ turns the steering PMOS off fast
XIP1NA INTB1 edge_c xip1_n VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ series pair, turns the steering PMOS on late
XIP1NB xip1_n ph90_d VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ series pair, turns the steering PMOS on late
XIP1PA INTB1 edge_c VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=7.36u $ turns the steering PMOS off fast
XIP1PB INTB1 ph90_d VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=7.36u $ turns the steering PMOS off fast
XIP2NA INTB2 edge_t xip2_n VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ series pair, turns the steering PMOS on late
XIP2NB xip2_n ph180_d VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ series pair, turns the steering PMOS on late
XIP2PA INTB2 edge_t VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=7.36u $ turns the steering PMOS off fast
XIP2PB INTB2 ph180_d VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=7.36u $ turns the steering PMOS off fast
XIP3NA INTB3 edge_c xip3_n VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ series pair, turns the steering PMOS on late
XIP3NB xip3_n ph270_d VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ series pair, turns the steering PMOS on late
XIP3PA INTB3 edge_c VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=7.36u $ turns the steering PMOS off fast
XIP3PB INTB3 ph270_d VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=7.36u $ turns the steering PMOS off fast

* Drive the strobe
* The strobe rises two gates after the boundary clock, once the late gate has closed,
* and falls with the split clock. It runs in both clock-high slots, the hold slots.
XSTGNA strobe_b edge_t xstg_n VSS sg13_lv_nmos w=3.5u l=0.13u ng=2 ad=0.665p as=1.190p pd=4.26u ps=8.36u $ series pair, starts the strobe, sets its delay
XSTGNB xstg_n clk_t VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.950p as=1.700p pd=5.76u ps=11.36u $ series pair, starts the strobe
XSTGPA strobe_b edge_t VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.950p as=1.700p pd=5.76u ps=11.36u $ holds the strobe off outside the hold slots
XSTGPB strobe_b clk_t VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.950p as=1.700p pd=5.76u ps=11.36u $ ends the strobe on the split clock
XSTDN STROBE strobe_b VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.950p as=1.700p pd=5.76u ps=11.36u $ drives the tail switch, precharge and flip-flop clock
XSTDP STROBE strobe_b VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.900p as=2.650p pd=11.52u ps=17.12u $ drives the tail switch, precharge and flip-flop clock
XSTEN VSS edge_c VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2 ad=0.665p as=1.190p pd=4.26u ps=8.36u $ load only, matches the strobe gate on edge_t
XSTEP VDD edge_c VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.950p as=1.700p pd=5.76u ps=11.36u $ load only, matches the strobe gate on edge_t
XSTCN VSS clk_c VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.950p as=1.700p pd=5.76u ps=11.36u $ load only, matches the strobe gate on clk_t
XSTCP VDD clk_c VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.950p as=1.700p pd=5.76u ps=11.36u $ load only, matches the strobe gate on clk_t

* Select the held pair
* C1 and C2 are joined in slots 2 and 3 and C3 and C4 in slots 0 and 1, switching on the
* split clock. The pair stays joined while its reset runs, so the comparator inputs
* return to VDD with it before the other pair is joined.
XMANA xma_n clk_c VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ releases the mux NMOS fast
XMANB xma_n ph0_d VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ releases the mux NMOS fast
XMANC SELA clk_t xma_n VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ releases the mux NMOS fast
XMAND SELA ph90_d xma_n VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ releases the mux NMOS fast
XMAPA xma_a clk_c VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ series pair, joins the mux NMOS late
XMAPB SELA ph0_d xma_a VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ series pair, joins the mux NMOS late
XMAPC xma_b clk_t VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ series pair, joins the mux NMOS late
XMAPD SELA ph90_d xma_b VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ series pair, joins the mux NMOS late
XMABNA SELAB clk_t xmab_a VSS sg13_lv_nmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ series pair, joins the mux PMOS late
XMABNB xmab_a ph180_d VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ series pair, joins the mux PMOS late
XMABNC SELAB clk_c xmab_b VSS sg13_lv_nmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ series pair, joins the mux PMOS late
XMABND xmab_b ph270_d VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ series pair, joins the mux PMOS late
XMABPA xmab_p clk_t VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=7.36u $ releases the mux PMOS fast
XMABPB xmab_p ph180_d VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=7.36u $ releases the mux PMOS fast
XMABPC SELAB clk_c xmab_p VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=7.36u $ releases the mux PMOS fast
XMABPD SELAB ph270_d xmab_p VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=7.36u $ releases the mux PMOS fast
XMBNA xmb_n clk_c VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ releases the mux NMOS fast
XMBNB xmb_n ph180_d VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ releases the mux NMOS fast
XMBNC SELB clk_t xmb_n VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ releases the mux NMOS fast
XMBND SELB ph270_d xmb_n VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ releases the mux NMOS fast
XMBPA xmb_a clk_c VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ series pair, joins the mux NMOS late
XMBPB SELB ph180_d xmb_a VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ series pair, joins the mux NMOS late
XMBPC xmb_b clk_t VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ series pair, joins the mux NMOS late
XMBPD SELB ph270_d xmb_b VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.510p as=0.510p pd=3.68u ps=3.68u $ series pair, joins the mux NMOS late
XMBBNA SELBB clk_t xmbb_a VSS sg13_lv_nmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ series pair, joins the mux PMOS late
XMBBNB xmbb_a ph0_d VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ series pair, joins the mux PMOS late
XMBBNC SELBB clk_c xmbb_b VSS sg13_lv_nmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ series pair, joins the mux PMOS late
XMBBND xmbb_b ph90_d VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ series pair, joins the mux PMOS late
XMBBPA xmbb_p clk_t VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=7.36u $ releases the mux PMOS fast
XMBBPB xmbb_p ph0_d VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=7.36u $ releases the mux PMOS fast
XMBBPC SELBB clk_c xmbb_p VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=7.36u $ releases the mux PMOS fast
XMBBPD SELBB ph90_d xmbb_p VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.570p as=1.020p pd=3.76u ps=7.36u $ releases the mux PMOS fast

* Reset the released pair
* Both capacitors of a pair start their reset once the strobe has fallen, with the
* pair still joined. The reset gates take the strobe gate's output and pull RSTB down
* more slowly than the strobe driver pulls STROBE, so RSTB always falls second. Each
* reset ends on the split clock edge that starts its capacitor's slot.
XRANA RSTB0 strobe_b xra_1 VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.140p as=2.040p pd=6.76u ps=13.36u $ series stack, starts the reset
XRANB xra_1 ph270_d xra_2 VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.140p as=2.040p pd=6.76u ps=13.36u $ series stack, starts the reset
XRANC xra_2 clk_c VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.140p as=2.040p pd=6.76u ps=13.36u $ series stack, starts the reset
XRAPA RSTB0 clk_c VDD VDD sg13_lv_pmos w=5.5u l=0.13u ng=2 ad=1.045p as=1.870p pd=6.26u ps=12.36u $ ends the reset, as fast as the series pair of the late capacitors so both switches release the same step
XRAPB RSTB0 strobe_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ holds RSTB high, small
XRAPC RSTB0 ph270_d VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ holds RSTB high, small
XRBNA RSTB1 strobe_b xrb_a VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.760p as=1.360p pd=4.76u ps=9.36u $ starts the reset, series pair
XRBNB xrb_a ph270_d VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.760p as=1.360p pd=4.76u ps=9.36u $ starts the reset, series pair
XRBNC RSTB1 clk_t xrb_b VSS sg13_lv_nmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ holds the reset into the slot before its own, small
XRBND xrb_b ph0_d VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ holds the reset into the slot before its own, small
XRBPA xrb_p ph270_d VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.520p as=2.120p pd=9.52u ps=14.12u $ series pair, ends the reset
XRBPB xrb_p strobe_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ holds RSTB high, small
XRBPC RSTB1 clk_t xrb_p VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.520p as=2.120p pd=9.52u ps=14.12u $ series pair, ends the reset
XRBPD RSTB1 ph0_d xrb_p VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ holds RSTB high, small
XRCNA RSTB2 strobe_b xrc_1 VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.140p as=2.040p pd=6.76u ps=13.36u $ series stack, starts the reset
XRCNB xrc_1 ph90_d xrc_2 VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.140p as=2.040p pd=6.76u ps=13.36u $ series stack, starts the reset
XRCNC xrc_2 clk_c VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.140p as=2.040p pd=6.76u ps=13.36u $ series stack, starts the reset
XRCPA RSTB2 clk_c VDD VDD sg13_lv_pmos w=5.5u l=0.13u ng=2 ad=1.045p as=1.870p pd=6.26u ps=12.36u $ ends the reset, as fast as the series pair of the late capacitors so both switches release the same step
XRCPB RSTB2 strobe_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ holds RSTB high, small
XRCPC RSTB2 ph90_d VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ holds RSTB high, small
XRDNA RSTB3 strobe_b xrd_a VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.760p as=1.360p pd=4.76u ps=9.36u $ starts the reset, series pair
XRDNB xrd_a ph90_d VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.760p as=1.360p pd=4.76u ps=9.36u $ starts the reset, series pair
XRDNC RSTB3 clk_t xrd_b VSS sg13_lv_nmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ holds the reset into the slot before its own, small
XRDND xrd_b ph180_d VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ holds the reset into the slot before its own, small
XRDPA xrd_p ph90_d VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.520p as=2.120p pd=9.52u ps=14.12u $ series pair, ends the reset
XRDPB xrd_p strobe_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ holds RSTB high, small
XRDPC RSTB3 clk_t xrd_p VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.520p as=2.120p pd=9.52u ps=14.12u $ series pair, ends the reset
XRDPD RSTB3 ph180_d xrd_p VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ holds RSTB high, small

* Estimate the routing
XCW1 INT0 VSS cparasitic c=3f
XCW2 INT1 VSS cparasitic c=3f
XCW3 INT2 VSS cparasitic c=3f
XCW4 INT3 VSS cparasitic c=3f
XCW5 INTB0 VSS cparasitic c=3f
XCW6 INTB1 VSS cparasitic c=3f
XCW7 INTB2 VSS cparasitic c=3f
XCW8 INTB3 VSS cparasitic c=3f
XCW9 RSTB0 VSS cparasitic c=3f
XCW10 RSTB1 VSS cparasitic c=3f
XCW11 RSTB2 VSS cparasitic c=3f
XCW12 RSTB3 VSS cparasitic c=3f
XCW13 SELA VSS cparasitic c=3f
XCW14 SELAB VSS cparasitic c=3f
XCW15 SELB VSS cparasitic c=3f
XCW16 SELBB VSS cparasitic c=3f
XCW17 STROBE VSS cparasitic c=5f
XCW18 PH0 VSS cparasitic c=2f
XCW19 PH90 VSS cparasitic c=2f
XCW20 PH180 VSS cparasitic c=2f
XCW21 PH270 VSS cparasitic c=2f
XCW22 CLK VSS cparasitic c=2f
XCW23 clk_t VSS cparasitic c=2f
XCW24 clk_c VSS cparasitic c=2f
XCW25 edge_t VSS cparasitic c=2f
XCW26 edge_c VSS cparasitic c=2f

.ends hamper_decoder
