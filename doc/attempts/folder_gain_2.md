# Folder gain, attempt 2: more tail current in the common-gate devices

Every fold tail was raised by 25% (72 to 90 fingers, 112.5 uA), the quads widened from 64 to 72 um to hold their Vgs and the tail headroom, the DC-subtracting sources left as they were so that the extra current stands in the common-gate devices, and the loads lowered from 1730 to about 1180 ohm to keep the output common mode.

| Corner | gain_min | tau_max_ps | tap_skew_ps |
|---|---|---|---|
| tt | 0.459 | 272.9 | 8.0 at most |
| slow_cold | 0.735 | 259.7 | |
| fast_hot | 0.233 | 283.9 | |

Run: `signoff sim signoff/safefold.toml folder_pole` at each corner on a copy of the schematics of commit b755b60 with these changes, with the real preamps on the ring. The gain is unchanged and the time constant falls by 13 to 15%. The change was adopted at 22% (88 fingers) for the time constant that the drawn wiring added; with the extracted fine core the gain is 0.230 at fast_hot, 0.45 at tt and 0.724 at slow_cold (sign-off run of commit 11cf6a6).
