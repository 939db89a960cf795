* Committed trim code, the one place the input-current benches read it
* The worse pin moves only 0.51 to 0.61 pA over the codes, each step under the trim bench's 0.1 pA,
* so the sweep chooses none and mid-range code 8 is held (R25). The offset bench stays at code 8, untrimmed.
.param trim_code=8
