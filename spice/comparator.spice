* Fine comparator

.subckt comparator vdd vss vbn clk inp inn q
xpreamp vdd vss vbn inp inn ap an preamp
xlatch vdd vss clk ap an outp outn strongarm
* outn falls when inp is above inn, and sets q
xsr vdd vss outn outp q sr_latch
.ends comparator
