.subckt gazelle_clockgen CLK P1 P1B P1E P1EB P2 P2B P1S P1SB P2S P2SB P2E P2EB VDD VSS

* INPUT INVERTER
XM1 clock_bar CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; one gate input to drive
XM2 clock_bar CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58         ; threshold near mid-rail

* TRACK GATE
* The CLK pull-up is much stronger than the series pull-down, so the gate switches well above mid-rail
* on the falling CLK edge. This takes about 0.1 ns off CLK to P2 at ss, where that delay is tightest.
XM3 track_bar CLK track_stack VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; series pair, P1E rise only
XM4 track_stack hold_done VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; series pair, P1E rise only
XM5 track_bar CLK VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58        ; high threshold, see above
XM6 track_bar hold_done VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; edge not timed
* The stack node floats once both series devices are off, and the hold_done fall then pushed it 0.2 V
* below VSS. A small pull-down holds it at VSS through the hold phase.
XM77 track_stack clock_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; on in the hold phase only

* HOLD GATE
XM7 hold_bar clock_bar hold_stack VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series pair on the P2 rise path
XM8 hold_stack track_done VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; series pair on the P2 rise path
XM9 hold_bar clock_late VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; P2 fall, not timed
XM10 hold_bar track_done VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; P2 fall, not timed
XM78 hold_stack CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58       ; on in the track phase only, wide against the XM8 turn-off

* HOLD END DELAY
* The P2 fall waits for a delayed copy of clock_bar, so P2E, which falls on CLK, leads it. hold_bar
* floats low for that delay. The delay ends well before track_done rises, so the timed P2 rise never
* meets XM9 still on.
XM140 clock_late_1 clock_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; minimum load on clock_bar
XM141 clock_late_1 clock_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; minimum load on clock_bar
XM142 clock_late clock_late_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM143 clock_late clock_late_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; slow rise, not timed
XM144 VSS clock_late_1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              ; load, sets the P2E lead
XM145 VDD clock_late_1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              ; load, sets the P2E lead

* HOLD RELEASE DELAY
XM11 hold_sense P2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; minimum load on P2B
XM12 hold_sense P2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; minimum load on P2B
* The delay comes from a gate load on hold_sense, not from long devices. The channel charge of
* long devices kicked hold_done 0.2 V past either rail at each edge of hold_sense.
XM13 hold_done hold_sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; little channel charge
XM14 hold_done hold_sense VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; little channel charge
XM79 VSS hold_sense VSS VSS sky130_fd_pr__nfet_01v8 w=1.55 l=1 ad=0.45 as=0.45 pd=3.68 ps=3.68              ; load, sets the P2 to P1E gap
XM80 VDD hold_sense VDD VDD sky130_fd_pr__pfet_01v8 w=1.55 l=1 ad=0.45 as=0.45 pd=3.68 ps=3.68              ; load, sets the P2 to P1E gap

* TRACK RELEASE DELAY
* Gate loads on alternate nodes keep each edge slow enough that the next stage is not kicked past a rail.
* A chain of light stages overshot by 0.1 V.
XM15 track_sense P1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; minimum load on P1B
XM16 track_sense P1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42        ; minimum load on P1B
XM17 track_delay_1 track_sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; delay stage, sets the P1 to P2 gap
XM18 track_delay_1 track_sense VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; delay stage, sets the P1 to P2 gap
XM19 track_delay_2 track_delay_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; delay stage, sets the P1 to P2 gap
XM20 track_delay_2 track_delay_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; slow untimed rise kicks track_done less
XM81 VSS track_sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.76 ad=0.22 as=0.22 pd=2.1 ps=2.1             ; load, slows the edge that drives the next stage
XM82 VDD track_sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.76 l=0.76 ad=0.22 as=0.22 pd=2.1 ps=2.1             ; load, slows the edge that drives the next stage
XM83 VSS track_delay_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.83 l=0.83 ad=0.24 as=0.24 pd=2.24 ps=2.24         ; load, sets the P1 to P2 gap
XM84 VDD track_delay_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.83 l=0.83 ad=0.24 as=0.24 pd=2.24 ps=2.24         ; load, sets the P1 to P2 gap
XM21 track_done track_delay_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; drives the hold gate
XM22 track_done track_delay_2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58   ; drives the hold gate

* P1 LEAD DELAY
XM23 lead_1 track_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; minimum load on track_bar
XM24 lead_1 track_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42        ; minimum load on track_bar
XM25 lead_2 lead_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42         ; delay stage, sets the P1E lead
XM26 lead_2 lead_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; delay stage, sets the P1E lead
XM27 lead_3 lead_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42         ; delay stage, sets the P1E lead
XM28 lead_3 lead_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; slow untimed rise kicks track_late_bar less
XM85 VSS lead_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42              ; load, slows the edge that drives the next stage
XM86 VDD lead_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42              ; load, slows the edge that drives the next stage
XM87 VSS lead_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.6 ad=0.17 as=0.17 pd=1.78 ps=1.78               ; load, trims the P1E lead
XM88 VDD lead_3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.6 ad=0.17 as=0.17 pd=1.78 ps=1.78               ; load, trims the P1E lead
XM29 track_late_bar lead_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one gate input to drive
XM30 track_late_bar lead_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; one gate input to drive

* P1 GATE
* P1 rises with track_bar and falls only once the delayed copy has fallen as well.
XM31 late_high track_bar late_stack VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, P1 fall
XM32 late_stack track_late_bar VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, P1 fall
XM33 late_high track_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; P1 rise follows P1E rise
XM34 late_high track_late_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds P1 through the lead, narrow so its turn-off kicks late_high less
XM89 late_stack CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; on in the track phase only
XM35 late_bar late_high VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; drives both P1 branches
XM36 late_bar late_high VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; drives both P1 branches

* P1E DRIVER
XM37 p1e_1 track_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78      ; taper about 3 to 100 fF
XM38 p1e_1 track_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38      ; taper about 3 to 100 fF
XM39 p1e_2 p1e_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78          ; taper about 3 to 100 fF
XM40 p1e_2 p1e_1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58            ; taper about 3 to 100 fF
XM41 P1E p1e_2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58            ; 100 fF in under 0.3 ns at ss, room for wider switches
XM42 P1E p1e_2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58           ; 100 fF in under 0.3 ns at ss, room for wider switches

* P1EB DRIVER
* The pass gate stands in for the first inverter of P1E, so both branches have three stages.
XM43 p1eb_1 VDD track_bar VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78     ; matches the P1E first stage
XM44 p1eb_1 VSS track_bar VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38     ; matches the P1E first stage
XM45 p1eb_2 p1eb_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78        ; as the P1E branch
XM46 p1eb_2 p1eb_1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; as the P1E branch
XM47 P1EB p1eb_2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58          ; as the P1E branch
XM48 P1EB p1eb_2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58         ; as the P1E branch

* P1 DRIVER
* Each output device has a predriver of its own. The device that turns off at an edge gets the slower gate,
* so the output is still held by it while the other device turns on. Its channel charge then goes into a node
* that is already moving, and the Miller kick past the rail at the start of the edge falls from 68 to 26 mV.
* The first stage is split the same way.
XM94 late_bar_p late_high VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; fast fall, P1 rise kept
XM95 late_bar_p late_high VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; slow rise, XM50 turns off late
XM96 VSS late_bar_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; load, slows the rise and damps its own kick
XM97 VDD late_bar_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; load, slows the rise and damps its own kick
XM49 p1_1 late_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18        ; sets the P1E lead
XM50 p1_1 late_bar_p VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58      ; taper about 3 to 250 fF
XM51 p1_2 p1_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              ; slow pull-down gate fall, turns off late
XM52 p1_2 p1_1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; fast pull-down gate rise, P1 fall timed
XM90 p1_2p p1_1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; fast pull-up gate fall
XM91 p1_2p p1_1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58             ; slow pull-up gate rise, turns off late
XM53 P1 p1_2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58               ; 250 fF in under 0.3 ns at ss, room for wider switches
XM54 P1 p1_2p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58             ; half of 24 um, two fingers
XM55 P1 p1_2p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58             ; half of 24 um, two fingers

* P1B DRIVER
XM56 p1b_1 VDD late_bar VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; matches the P1 first stage
XM57 p1b_1 VSS late_bar VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58       ; matches the P1 first stage
XM58 p1b_2 p1b_1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58            ; as the P1 branch
XM59 p1b_2 p1b_1 VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58          ; as the P1 branch
XM60 P1B p1b_2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58             ; as the P1 branch
XM61 P1B p1b_2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58           ; as the P1 branch
XM62 P1B p1b_2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58           ; as the P1 branch

* P2 DRIVER
* Split as the P1 driver.
XM63 p2_1 hold_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; as the P1 branch
XM64 p2_1 hold_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58        ; as the P1 branch
XM65 p2_2 p2_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              ; slow pull-down gate fall, turns off late
XM66 p2_2 p2_1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              ; pull-down gate rise, P2 fall not timed
XM92 p2_2p p2_1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; fast pull-up gate fall, P2 rise timed
XM93 p2_2p p2_1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58           ; slow pull-up gate rise, turns off late
XM67 P2 p2_2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58               ; as the P1 branch
XM68 P2 p2_2p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58             ; as the P1 branch
XM69 P2 p2_2p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58             ; as the P1 branch

* P2B DRIVER
XM70 p2b_1 VDD hold_bar VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; matches the P2 first stage
XM71 p2b_1 VSS hold_bar VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58       ; matches the P2 first stage
XM72 p2b_2 p2b_1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58            ; as the P1 branch
XM73 p2b_2 p2b_1 VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58          ; as the P1 branch
XM74 P2B p2b_2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58             ; as the P1 branch
XM75 P2B p2b_2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58           ; as the P1 branch
XM76 P2B p2b_2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58           ; as the P1 branch


* STAGE PHASE TAPS
* The stage's phases come from their own drivers. Each taps P1, P2 or P2B with one minimum gate,
* so the S/H's phase loads and its timed P2 rise are left as they were.
XM100 p1s_tap P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; minimum load on P1
XM101 p1s_tap P1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; minimum load on P1
XM102 p2s_tap P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; minimum load on P2
XM103 p2s_tap P2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; minimum load on P2

* P1S AND P1SB DRIVERS
* Tapered as the P1E driver. The pass gate stands in for the first inverter of the P1SB branch.
XM104 p1s_1 p1s_tap VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XM105 p1s_1 p1s_tap VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
XM106 p1s_2 p1s_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
XM107 p1s_2 p1s_1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM108 P1S p1s_2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; about 80 fF of stage switches in 0.3 ns at ss
XM109 P1S p1s_2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM110 p1sb_1 VDD p1s_tap VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XM111 p1sb_1 VSS p1s_tap VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
XM112 p1sb_2 p1sb_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
XM113 p1sb_2 p1sb_1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM114 P1SB p1sb_2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM115 P1SB p1sb_2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* P2S AND P2SB DRIVERS
XM116 p2s_1 p2s_tap VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XM117 p2s_1 p2s_tap VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
XM118 p2s_2 p2s_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
XM119 p2s_2 p2s_1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM120 P2S p2s_2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM121 P2S p2s_2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM122 p2sb_1 VDD p2s_tap VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XM123 p2sb_1 VSS p2s_tap VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
XM124 p2sb_2 p2sb_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
XM125 p2sb_2 p2sb_1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM126 P2SB p2sb_2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM127 P2SB p2sb_2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* P2E GATE
* P2E is P2 while CLK is low. It falls on CLK's rise through the NOR and two stages, while P2 waits for
* the delayed copy of clock_bar, so the stage samples before the S/H leaves hold. Its rise follows P2's
* through the weak series pull-up, which keeps it clear of P1S's fall.
XM128 p2e_1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; fast fall, the timed edge
XM129 p2e_1 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42        ; minimum load on P2B
* The CLK device sits next to the output. With the P2B device there instead, the sample-and-hold's
* startup bench took three times as long in ngspice at tt (347 against 115 s). The stack node floats
* through the track phase and P2B's rise kicked it 0.2 V over VDD at ff, so P2E's own low level holds
* it at VDD then.
XM130 p2e_1 CLK p2e_stack VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM131 p2e_stack P2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; minimum load on P2B
XM146 p2e_stack P2E VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; on in the track phase only

* P2E AND P2EB DRIVERS
XM132 p2e_2 p2e_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
XM133 p2e_2 p2e_1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM134 P2E p2e_2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; top-plate switches and comparators, about 80 fF
XM135 P2E p2e_2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM136 p2eb_2 VDD p2e_1 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
XM137 p2eb_2 VSS p2e_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM138 P2EB p2eb_2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM139 P2EB p2eb_2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* WIRE LOADS
C1 clock_bar VSS 2f
C2 track_bar VSS 4f
C3 track_stack VSS 1f
C4 hold_bar VSS 4f
C5 hold_stack VSS 1f
C6 hold_sense VSS 1f
C7 hold_done VSS 2f
C8 track_sense VSS 1f
C9 track_delay_1 VSS 1f
C10 track_delay_2 VSS 1f
C11 track_done VSS 2f
C12 lead_1 VSS 1f
C13 lead_2 VSS 1f
C14 lead_3 VSS 1f
C15 track_late_bar VSS 1f
C16 late_high VSS 2f
C17 late_stack VSS 1f
C18 late_bar VSS 3f
C19 p1e_1 VSS 1f
C20 p1e_2 VSS 2f
C21 p1eb_1 VSS 1f
C22 p1eb_2 VSS 2f
C23 p1_1 VSS 2f
C24 p1_2 VSS 3f
C25 p1b_1 VSS 2f
C26 p1b_2 VSS 3f
C27 p2_1 VSS 2f
C28 p2_2 VSS 3f
C29 p2b_1 VSS 2f
C30 p2b_2 VSS 3f
C31 p1_2p VSS 3f
C32 p2_2p VSS 3f
C33 late_bar_p VSS 1f
C34 p1s_tap VSS 1f
C35 p1s_1 VSS 1f
C36 p1s_2 VSS 2f
C37 p1sb_1 VSS 1f
C38 p1sb_2 VSS 2f
C39 p2s_tap VSS 1f
C40 p2s_1 VSS 1f
C41 p2s_2 VSS 2f
C42 p2sb_1 VSS 1f
C43 p2sb_2 VSS 2f
C44 p2e_1 VSS 2f
C45 p2e_stack VSS 1f
C46 p2e_2 VSS 2f
C47 p2eb_2 VSS 2f
C48 clock_late_1 VSS 1f
C49 clock_late VSS 1f

.ends
