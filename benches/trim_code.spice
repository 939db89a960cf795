* The committed trim code: the one place every input-current bench reads it.
* The code that minimises input current at 1.0 V common mode, 27 C, typical, is to be chosen from
* make trim-sweep (doc/trim_sweep.md) and held at every corner. With the balanced input core the
* worse pin's current rises by about 0.02 pA a code from 0.84 pA at code 0 to 1.12 pA at code 15,
* less than the 0.1 pA between neighbours that the trim bench resolves, so the sweep chooses no
* code (doc/attempts/trim.md): the untrimmed code 8, mid-range, is held. The offset bench does not
* read it: offset is specified untrimmed, at code 8.
.param trim_code=8
