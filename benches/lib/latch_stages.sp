* latch stages of the 19 comparators, beside the front end of the same mismatch sample
.include $ROOT/spice/comparator.spice

* clock from 50 ohm through the clock buffer, rising at 0.2 ns
vclk clk_source 0 pulse(0 {vdd} 0.2n 50p 50p 2.45n 5n)
rclk clk_source clk 50
xclock vdd 0 clk clk_cmp clk_enc clock_buffer
cw_clk clk_cmp 0 120f
cw_enc clk_enc 0 46f

* each latch fed through its preamp's load resistors, fine 0 to 15, then coarse C, B and A
* latch_offsets.sp moves the sources to the preamp's common mode and the trial offset
vlp0 lsp0 0 1.3
vln0 lsn0 0 1.3
xrlp0 lsp0 lip0 0 sky130_fd_pr__res_high_po W=1 L=30
xrln0 lsn0 lin0 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch0 vdd 0 clk_cmp lip0 lin0 lq0 comparator_latch
vlp1 lsp1 0 1.3
vln1 lsn1 0 1.3
xrlp1 lsp1 lip1 0 sky130_fd_pr__res_high_po W=1 L=30
xrln1 lsn1 lin1 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch1 vdd 0 clk_cmp lip1 lin1 lq1 comparator_latch
vlp2 lsp2 0 1.3
vln2 lsn2 0 1.3
xrlp2 lsp2 lip2 0 sky130_fd_pr__res_high_po W=1 L=30
xrln2 lsn2 lin2 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch2 vdd 0 clk_cmp lip2 lin2 lq2 comparator_latch
vlp3 lsp3 0 1.3
vln3 lsn3 0 1.3
xrlp3 lsp3 lip3 0 sky130_fd_pr__res_high_po W=1 L=30
xrln3 lsn3 lin3 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch3 vdd 0 clk_cmp lip3 lin3 lq3 comparator_latch
vlp4 lsp4 0 1.3
vln4 lsn4 0 1.3
xrlp4 lsp4 lip4 0 sky130_fd_pr__res_high_po W=1 L=30
xrln4 lsn4 lin4 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch4 vdd 0 clk_cmp lip4 lin4 lq4 comparator_latch
vlp5 lsp5 0 1.3
vln5 lsn5 0 1.3
xrlp5 lsp5 lip5 0 sky130_fd_pr__res_high_po W=1 L=30
xrln5 lsn5 lin5 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch5 vdd 0 clk_cmp lip5 lin5 lq5 comparator_latch
vlp6 lsp6 0 1.3
vln6 lsn6 0 1.3
xrlp6 lsp6 lip6 0 sky130_fd_pr__res_high_po W=1 L=30
xrln6 lsn6 lin6 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch6 vdd 0 clk_cmp lip6 lin6 lq6 comparator_latch
vlp7 lsp7 0 1.3
vln7 lsn7 0 1.3
xrlp7 lsp7 lip7 0 sky130_fd_pr__res_high_po W=1 L=30
xrln7 lsn7 lin7 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch7 vdd 0 clk_cmp lip7 lin7 lq7 comparator_latch
vlp8 lsp8 0 1.3
vln8 lsn8 0 1.3
xrlp8 lsp8 lip8 0 sky130_fd_pr__res_high_po W=1 L=30
xrln8 lsn8 lin8 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch8 vdd 0 clk_cmp lip8 lin8 lq8 comparator_latch
vlp9 lsp9 0 1.3
vln9 lsn9 0 1.3
xrlp9 lsp9 lip9 0 sky130_fd_pr__res_high_po W=1 L=30
xrln9 lsn9 lin9 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch9 vdd 0 clk_cmp lip9 lin9 lq9 comparator_latch
vlp10 lsp10 0 1.3
vln10 lsn10 0 1.3
xrlp10 lsp10 lip10 0 sky130_fd_pr__res_high_po W=1 L=30
xrln10 lsn10 lin10 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch10 vdd 0 clk_cmp lip10 lin10 lq10 comparator_latch
vlp11 lsp11 0 1.3
vln11 lsn11 0 1.3
xrlp11 lsp11 lip11 0 sky130_fd_pr__res_high_po W=1 L=30
xrln11 lsn11 lin11 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch11 vdd 0 clk_cmp lip11 lin11 lq11 comparator_latch
vlp12 lsp12 0 1.3
vln12 lsn12 0 1.3
xrlp12 lsp12 lip12 0 sky130_fd_pr__res_high_po W=1 L=30
xrln12 lsn12 lin12 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch12 vdd 0 clk_cmp lip12 lin12 lq12 comparator_latch
vlp13 lsp13 0 1.3
vln13 lsn13 0 1.3
xrlp13 lsp13 lip13 0 sky130_fd_pr__res_high_po W=1 L=30
xrln13 lsn13 lin13 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch13 vdd 0 clk_cmp lip13 lin13 lq13 comparator_latch
vlp14 lsp14 0 1.3
vln14 lsn14 0 1.3
xrlp14 lsp14 lip14 0 sky130_fd_pr__res_high_po W=1 L=30
xrln14 lsn14 lin14 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch14 vdd 0 clk_cmp lip14 lin14 lq14 comparator_latch
vlp15 lsp15 0 1.3
vln15 lsn15 0 1.3
xrlp15 lsp15 lip15 0 sky130_fd_pr__res_high_po W=1 L=30
xrln15 lsn15 lin15 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch15 vdd 0 clk_cmp lip15 lin15 lq15 comparator_latch
vlp16 lsp16 0 1.3
vln16 lsn16 0 1.3
xrlp16 lsp16 lip16 0 sky130_fd_pr__res_high_po W=1 L=9
xrln16 lsn16 lin16 0 sky130_fd_pr__res_high_po W=1 L=9
xlatch16 vdd 0 clk_cmp lip16 lin16 lq16 comparator_latch
vlp17 lsp17 0 1.3
vln17 lsn17 0 1.3
xrlp17 lsp17 lip17 0 sky130_fd_pr__res_high_po W=1 L=9
xrln17 lsn17 lin17 0 sky130_fd_pr__res_high_po W=1 L=9
xlatch17 vdd 0 clk_cmp lip17 lin17 lq17 comparator_latch
vlp18 lsp18 0 1.3
vln18 lsn18 0 1.3
xrlp18 lsp18 lip18 0 sky130_fd_pr__res_high_po W=1 L=27
xrln18 lsn18 lin18 0 sky130_fd_pr__res_high_po W=1 L=27
xlatch18 vdd 0 clk_cmp lip18 lin18 lq18 comparator_latch
