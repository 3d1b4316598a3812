* Comparator latch stage

.subckt comparator_latch vdd vss clk inp inn q
xlatch vdd vss clk inp inn outp outn strongarm
* outn falls when inp is above inn, and sets q
xsr vdd vss outn outp q sr_latch
.ends comparator_latch
