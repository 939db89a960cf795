* The committed trim code: the one place every input-current bench reads it.
* The code that minimises input current at 1.0 V common mode, 27 C, typical, is to be chosen from
* make trim-sweep (doc/trim_sweep.md) and held at every corner. On the drawn core the worse pin's
* current moves from 0.51 pA at code 0 to 0.61 pA at code 15, every step between neighbours under the
* 0.1 pA that the trim bench resolves, so the sweep chooses no code (doc/attempts/trim-1.md to
* trim-3.md): the untrimmed code 8, mid-range, is held. The offset bench does not
* read it: offset is specified untrimmed, at code 8.
.param trim_code=8
