* Coarse comparators

.subckt comparator_coarse vdd vss vbn clk vinp vinn refp0 refn0 refp1 refn1 q
xpreamp vdd vss vbn vinp vinn refp0 refn0 refp1 refn1 ap an preamp_coarse
xstage vdd vss clk ap an q comparator_latch
.ends comparator_coarse

.subckt comparator_coarse_mid vdd vss vbn clk vinp vinn refp refn q
xpreamp vdd vss vbn vinp vinn refp refn ap an preamp_coarse_mid
xstage vdd vss clk ap an q comparator_latch
.ends comparator_coarse_mid
