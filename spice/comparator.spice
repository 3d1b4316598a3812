* Fine comparator and latch stage

.subckt comparator_latch vdd vss clk inp inn q
xlatch vdd vss clk inp inn outp outn strongarm
* outn falls when inp is above inn, and sets q
xsr vdd vss outn outp q sr_latch
.ends comparator_latch

.subckt comparator vdd vss vbn clk inp inn q
xpreamp vdd vss vbn inp inn ap an preamp
xstage vdd vss clk ap an q comparator_latch
.ends comparator
