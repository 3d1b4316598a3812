# End crossings, attempt 1: dummy folds

Every folder has a dummy fold 16 LSB beyond each of its end folds, so that the end folds in range see a neighbour on both sides, as the interior folds do. The reference ladder runs from p = -16 to 80 to feed them. folder_a has seven folds (-16 to 80), and folders B, C and D have six each with a balance quad for the even count. The dummy folds came from review finding DR-1 and have been in the fine core since the first cut (commit 8e911e1). No run of a fine core without them was recorded.

| Run | Crossings judged | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| First cut, near-sine folds | in range only | 0.27 | 0.30 | 0.29 |
| Redesigned folders (weak-inversion quads) | p = -8 to 72 | 1.96 | 0.64 | 4.25 |
| Extracted fine core | p = -8 to 72 | not given | 0.73 at the best corner | 4.41 |
| Schematic of commit 3156f19 | p = -8 to 72 | 2.05 | 0.73 | 4.44 |

Figures are fine_core_dc.end_error_max_lsb in LSB. Their sources:

- First cut: 0.27 at tt and 0.29 at fast_hot are given with DR-1 in `doc/design_review.rst`. The worst over the corners, 0.30 at slow_cold, is in the README of commit 55353bb, from the clean-clone sign-off run of commit a0a7384. The bench then judged only the in-range crossings. The dummy crossings themselves had moved inward at fast_hot (folder D's at p = -4 by about 5 LSB), so codes 0 to 3 decoded wrongly: DNL 2.08 LSB, INL 2.0 LSB, 4 reversals and a beat error of 3.01 LSB (`signoff/pending` of commit 918489c, finding FC-2). Because the bench did not judge them, no end-crossing figure over p = -8 to 72 was recorded for the first cut.
- Redesigned folders: commit bcfa85f made the quads sharp (FC-1) and made the bench judge every crossing from p = -8 to 72. The figures are from the clean-clone sign-off run of commit 5d3a331 (README of commit b755b60). `signoff/pending` first listed 1.72 LSB at tt (commit f0aadc0) and was corrected to 1.96 in commit b755b60. With these folds, the crossings from p = -8 to -1 bunch into p = -4.5 to -0.4 at fast_hot but keep their order, so the transfer rows hold (N-9, recorded in commit b98d310).
- Extracted fine core: `signoff/pending` from commit f66a3f1 on, and the README's clean-clone run of commit 6ce44cc. Those sources give the fast_hot figure and the best corner only, not the figure at the third corner or the name of the best corner.
- Schematic of commit 3156f19: `signoff sim signoff/safefold.toml fine_core_dc --corner CORNER --schematic` in a clean clone, run as the baseline of attempt 3.

Analysis: a dummy fold has no outer neighbour of its own. At its crossing the residual of its inner neighbour one fold away (the part of that quad not yet switched, about 16% at 85 C and 6% at -20 C) is left uncancelled, and it moves the dummy crossing inward by that residual over the fold slope. The dummy folds move the error from the in-range end folds to the dummies, which lie beyond the range. That is enough for the transfer rows, but not for a row that judges the crossings out to p = -8 and 72.
