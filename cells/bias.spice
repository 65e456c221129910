.subckt bias en trim0 trim1 trim2 vbn_i vbn_q vbn_buf vref vdd vss

* enable and trim inverters
xen_inv_p en_n en vdd vdd sg13_lv_pmos w=1u l=0.13u
xen_inv_n en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u
xen_buf_p en_b en_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xen_buf_n en_b en_n vss vss sg13_lv_nmos w=1u l=0.13u
xtrim0_inv_p trim0_n trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xtrim0_inv_n trim0_n trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtrim1_inv_p trim1_n trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xtrim1_inv_n trim1_n trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtrim2_inv_p trim2_n trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xtrim2_inv_n trim2_n trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* beta multiplier, 1:4, short L to keep the loop fast after enable.
* the pair's vt mismatch sets most of the tails' spread, so the pair is four times wider at four
* times the current (about 130 ua a leg), which halves it at the same L and speed
xref_1x ngate ngate vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xref_4x pdiode ngate source_4x vss sg13_lv_nmos w=16u l=0.5u ng=8
xref_rs source_4x vss vss rppd w=4u l=17u
xref_pdiode pdiode pdiode vdd vdd sg13_lv_pmos w=16u l=0.25u ng=4
xref_pmirror ngate pmirror vdd vdd sg13_lv_pmos w=16u l=0.25u ng=4
* keeps the diode's noise bandwidth off the mirror gate
xref_rgate pdiode pmirror vss rppd w=1u l=19u

* copy of one leg onto the gate line of every slice, so the line settles outside the loop
xcopy_n pgate ngate vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xcopy_diode pgate pgate vdd vdd sg13_lv_pmos w=16u l=0.25u ng=8

* start-up
* the enable edge lifts kick through the cap at once, so the kick does not wait for the weak pull.
* en_b rises after en_n has released xoff_kick, so a slow edge on the pin does not shrink the step
xcouple_kick en_b kick cap_cmim w=6.5u l=6.5u
xstart_pull kick en_n vdd vdd sg13_lv_pmos w=0.5u l=2u
* ends the kick; 1 um let the tails overshoot by 35% at fast, 2 um delayed them by 3 ns at slow_cold
xstart_sense kick ngate vss vss sg13_lv_nmos w=1.4u l=0.5u ng=1
xstart_inject pdiode kick ngate vss sg13_lv_nmos w=16u l=0.5u ng=4
* also drags the slice gate line down while the loop starts, kept weak because a stronger drag
* overshoots the tails at slow_cold
xstart_line pgate kick vss vss sg13_lv_nmos w=0.6u l=0.5u
* drags the vgs/r mirror gate as well, which otherwise slews on the follower's 36 ua and is the
* last to settle; 0.8 um stays short of an overshoot at fast
xstart_vgs vgs_mirror kick vss vss sg13_lv_nmos w=0.8u l=0.5u

* enable clamps
xoff_pgate pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u
xoff_pdiode pdiode en vdd vdd sg13_lv_pmos w=1u l=0.13u
xoff_pmirror pmirror en vdd vdd sg13_lv_pmos w=1u l=0.13u
xoff_ngate ngate en_n vss vss sg13_lv_nmos w=1u l=0.13u
xoff_kick kick en_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff_follower follower en_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff_vgs_mirror vgs_mirror en vdd vdd sg13_lv_pmos w=1u l=0.13u
xoff_i vbn_i en_n vss vss sg13_lv_nmos w=1u l=0.13u
xoff_q vbn_q en_n vss vss sg13_lv_nmos w=1u l=0.13u
xoff_buf vbn_buf en_n vss vss sg13_lv_nmos w=1u l=0.13u

* trim slice gates, each pulled to vdd while its bit is low
xslice0_pass_n pgate trim0 slice0 vss sg13_lv_nmos w=4u l=0.13u
xslice0_pass_p pgate trim0_n slice0 vdd sg13_lv_pmos w=2u l=0.13u
xslice0_off slice0 trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xslice1_pass_n pgate trim1 slice1 vss sg13_lv_nmos w=4u l=0.13u
xslice1_pass_p pgate trim1_n slice1 vdd sg13_lv_pmos w=2u l=0.13u
xslice1_off slice1 trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xslice2_pass_n pgate trim2 slice2 vss sg13_lv_nmos w=4u l=0.13u
xslice2_pass_p pgate trim2_n slice2 vdd sg13_lv_pmos w=2u l=0.13u
xslice2_off slice2 trim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* core line i, 22 fixed units and slices of 1.25, 2.5 and 5
* the fixed part is 14 constant-gm units and 8 units' worth of vgs/r; the vgs/r part holds the
* tail up at slow_cold, and the constant-gm part at 125 C, where band 7 is slowest to start.
* the slices keep code 0 near 82% of code 4, so the trim spans three sigma of the bias spread
xi_fixed line_i pgate vdd vdd sg13_lv_pmos w=28u l=0.25u ng=14
xi_vgs line_i vgs_mirror vdd vdd sg13_lv_pmos w=36u l=0.25u ng=6
xi_slice0 line_i slice0 vdd vdd sg13_lv_pmos w=2.5u l=0.25u ng=1
xi_slice1 line_i slice1 vdd vdd sg13_lv_pmos w=5u l=0.25u ng=2
xi_slice2 line_i slice2 vdd vdd sg13_lv_pmos w=10u l=0.25u ng=4
* a sixteenth of the core tail
xi_diode line_i line_i vss vss sg13_lv_nmos w=20u l=0.4u ng=4

* tail gate low-pass, about 30 khz at tt
* the resistor is a channel at zero current, about 4 mohm at tt; the tail gate's 0.4 na of leakage
* across it lowers the tail by 1%, which sets its length
xi_filter vbn_i vss line_i vdd sg13_lv_pmos w=0.15u l=12u
xi_hold vbn_i vss cap_cmim w=16u l=16u
xi_lift vbn_i lift cap_cmim w=16u l=16u
xi_bypass_n line_i bypass_n vbn_i vss sg13_lv_nmos w=20u l=0.13u ng=4
* sized against the nmos so that the two release charges nearly cancel; its well sits on the line,
* because a well at vdd leaked into vbn_i at 125 c and raised the tail by 2%
xi_bypass_p line_i bypass_p vbn_i line_i sg13_lv_pmos w=30u l=0.13u ng=6

* core line q
xq_fixed line_q pgate vdd vdd sg13_lv_pmos w=28u l=0.25u ng=14
xq_vgs line_q vgs_mirror vdd vdd sg13_lv_pmos w=36u l=0.25u ng=6
xq_slice0 line_q slice0 vdd vdd sg13_lv_pmos w=2.5u l=0.25u ng=1
xq_slice1 line_q slice1 vdd vdd sg13_lv_pmos w=5u l=0.25u ng=2
xq_slice2 line_q slice2 vdd vdd sg13_lv_pmos w=10u l=0.25u ng=4
xq_diode line_q line_q vss vss sg13_lv_nmos w=20u l=0.4u ng=4
xq_filter vbn_q vss line_q vdd sg13_lv_pmos w=0.15u l=12u
xq_hold vbn_q vss cap_cmim w=16u l=16u
xq_lift vbn_q lift cap_cmim w=16u l=16u
xq_bypass_n line_q bypass_n vbn_q vss sg13_lv_nmos w=20u l=0.13u ng=4
xq_bypass_p line_q bypass_p vbn_q line_q sg13_lv_pmos w=30u l=0.13u ng=6

* lift, a copy of en_b under the lower plate of half the filter cap, steps each tail gate by about
* 0.3 v at enable, so the line need not charge the whole cap
xlift_p lift en_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xlift_n lift en_n vss vss sg13_lv_nmos w=2u l=0.13u

* filter bypass, released 0.75 to 1.9 us after enable
* the timer counts from the bias's start on about 0.1 ua mirrored from pgate; a fixed delay from en
* released it at 0.45 v on the line
xrelease_charge release pgate vdd vdd sg13_lv_pmos w=0.15u l=3u
xrelease_c release vss cap_cmim w=16u l=16u
xrelease_off release en_n vss vss sg13_lv_nmos w=1u l=0.13u
xrelease_inv_p release_n release vdd vdd sg13_lv_pmos w=1u l=0.13u
xrelease_inv_n release_n release vss vss sg13_lv_nmos w=0.5u l=0.13u
xrelease_buf_p bypass_p release_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xrelease_buf_n bypass_p release_n vss vss sg13_lv_nmos w=1u l=0.13u
* weak pull-up, so the rising lines carry the nmos bypass gates above vdd; at slow_cold the
* lines sit near 0.6 v, where a bypass gated at vdd alone barely conducts
xbypass_pull bypass_n bypass_p vdd vdd sg13_lv_pmos w=0.15u l=2u
xbypass_release bypass_n bypass_p vss vss sg13_lv_nmos w=2u l=0.13u
* holds the bypass gates under 1.6 v at fast
xbypass_c bypass_n vss cap_cmim w=6u l=6u

* vgs/r current for the buffers and part of the cores
xvgs_bias follower pgate vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1
xvgs_sense follower vgs_top vss vss sg13_lv_nmos w=20u l=0.5u ng=2
xvgs_follow vgs_mirror follower vgs_top vss sg13_lv_nmos w=20u l=0.5u ng=2
xvgs_r vgs_top vss vss rppd w=1u l=26.8u
* sets the loop's dominant pole at follower for 60 deg of phase margin. Its far plate is en_b,
* so the enable edge lifts follower toward its level at once instead of slowing it
xvgs_comp follower en_b cap_cmim w=5u l=5u
xvgs_diode vgs_mirror vgs_mirror vdd vdd sg13_lv_pmos w=10u l=0.25u ng=2

* buffer line, about 45% constant-gm and 55% vgs/r, which holds i*r_load over the corners
xbuf_beta vbn_buf pgate vdd vdd sg13_lv_pmos w=14u l=0.25u ng=7
xbuf_vgs vbn_buf vgs_mirror vdd vdd sg13_lv_pmos w=40u l=0.25u ng=8
xbuf_diode vbn_buf vbn_buf vss vss sg13_lv_nmos w=10u l=0.5u ng=2

* vref for the varactor dividers and the bank feeds, always on, so nothing settles at enable
* replica at about 3.7 uA, the density where its vgs moves least over the corners
xvref_feed vdd vref_top vss rppd w=0.5u l=264u
xvref_replica vref_top vref_low vref_low vref_top sg13_lv_pmos w=3u l=4u ng=1
xvref_low vref_low vss vss rppd w=1u l=26u

* filter, about 30 kHz
xvref_rfilter vref_low vref_filter vss rhigh w=0.5u l=400u
xvref_cfilter vref_filter vss cap_cmim w=50u l=50u

* follower, ten replica fingers at ten times the replica's current, so vref repeats vref_top;
* it sinks the dividers' current at vtune 1.2 V, and the pull-up's 35 uA covers their pull at vtune 0
xvref_follower vss vref_filter vref vref sg13_lv_pmos w=30u l=4u ng=10
xvref_pullup vdd vref vss rppd w=5u l=264u

* wire loads, estimated
cw_pgate pgate vss 10f
cw_pdiode pdiode vss 2f
cw_pmirror pmirror vss 2f
cw_ngate ngate vss 2f
cw_kick kick vss 2f
cw_source_4x source_4x vss 1f
cw_slice0 slice0 vss 3f
cw_slice1 slice1 vss 3f
cw_slice2 slice2 vss 3f
cw_en_n en_n vss 2f
cw_en_b en_b vss 2f
cw_trim0_n trim0_n vss 2f
cw_trim1_n trim1_n vss 2f
cw_trim2_n trim2_n vss 2f
cw_follower follower vss 2f
cw_vgs_top vgs_top vss 2f
cw_vgs_mirror vgs_mirror vss 5f
cw_vref_low vref_low vss 2f
cw_vref vref vss 10f
cw_vbn_i vbn_i vss 30f
cw_vbn_q vbn_q vss 30f
cw_line_i line_i vss 5f
cw_line_q line_q vss 5f
cw_release release vss 2f
cw_lift lift vss 5f
cw_bypass_n bypass_n vss 5f
cw_bypass_p bypass_p vss 5f
cw_vbn_buf vbn_buf vss 40f
.ends
