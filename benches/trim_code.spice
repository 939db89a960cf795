* The committed trim code: the one place every input-current bench reads it.
* Chosen as the code that minimises input current at 1.0 V common mode, 27 C, typical (make trim-sweep
* records the whole curve in doc/trim_sweep.md); held at every corner. The offset bench does not
* read it: offset is specified untrimmed, at code 8.
.param trim_code=11
