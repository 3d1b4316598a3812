# Coarse and fine path timing at full slope

This file is written by `make coarse-timing` (scripts/coarse_timing.sh and tools/coarse_timing.py)
from one `signoff sim corners/coarse_timing.toml coarse_timing` run at each process, supply and
temperature below, on commit 64b89ee (2026-12-22). The fine core is its extracted layout; the other blocks
are schematics. The input is the beat test's sine, 0.48 V at 96.875 MHz. Each delay runs from the
instant at which the ideal sine passes a latch input's static crossing to the instant at which that
latch input crosses zero; the fine delays are those of the fine crossings passed at 12 LSB/ns or
more. The coarse error is the mean fine delay less the coarse delay, times the
input slope there: positive where the coarse latch decides on a later input than the fine latches.
The encoder's MSB synchronisation holds 8 LSB at A and B; C is not crossed by this tone.

| Process | Supply | Temperature | Trim code | Fine delay, ps | A delay, ps | B delay, ps | Coarse error, LSB |
|---|---|---|---|---|---|---|---|
| fast, res and cap low | 1.62 V | -20 C | 14 | 589 to 646, mean 606 | 539 to 540 | 541 to 589 | +0.30 to +1.32 |
| fast, res and cap low | 1.62 V | 85 C | 14 | 632 to 750, mean 675 | 564 to 565 | 565 to 613 | +1.03 to +2.13 |
| fast, res and cap low | 1.80 V | 27 C | 14 | 615 to 670, mean 633 | 552 to 553 | 552 to 602 | +0.51 to +1.56 |
| fast, res and cap low | 1.98 V | -20 C | 14 | 589 to 628, mean 602 | 544 to 545 | 544 to 594 | +0.14 to +1.13 |
| fast, res and cap low | 1.98 V | 85 C | 14 | 638 to 720, mean 668 | 568 to 569 | 567 to 619 | +0.80 to +1.88 |
| slow, res and cap high | 1.62 V | -20 C | 4 | 714 to 775, mean 738 | 839 to 840 | 825 to 876 | -2.40 to -1.51 |
| slow, res and cap high | 1.62 V | 85 C | 4 | 759 to 889, mean 821 | 882 to 883 | 870 to 906 | -1.47 to -0.83 |
| slow, res and cap high | 1.80 V | 27 C | 4 | 734 to 808, mean 771 | 860 to 861 | 844 to 893 | -2.08 to -1.25 |
| slow, res and cap high | 1.98 V | -20 C | 4 | 709 to 770, mean 734 | 845 to 846 | 827 to 883 | -2.54 to -1.59 |
| slow, res and cap high | 1.98 V | 85 C | 4 | 758 to 859, mean 812 | 887 to 888 | 869 to 914 | -1.71 to -0.94 |
| typical | 1.62 V | -20 C | 8 | 652 to 708, mean 670 | 681 to 682 | 679 to 729 | -1.02 to -0.14 |
| typical | 1.62 V | 85 C | 8 | 694 to 826, mean 748 | 714 to 715 | 713 to 757 | -0.16 to +0.66 |
| typical | 1.80 V | 27 C | 8 | 676 to 740, mean 701 | 697 to 698 | 694 to 744 | -0.74 to +0.12 |
| typical | 1.98 V | -20 C | 8 | 652 to 702, mean 667 | 686 to 687 | 681 to 735 | -1.17 to -0.24 |
| typical | 1.98 V | 85 C | 8 | 705 to 790, mean 740 | 719 to 720 | 714 to 763 | -0.39 to +0.43 |

Over these runs the coarse error from timing is -2.54 to +2.13 LSB.
