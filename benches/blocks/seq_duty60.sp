seq_duty60: the sequencer's ck at clk duty 60 % (200 kHz, 3u high): ck must stay at 50 %
* The body, its timing and what it prints: seq_duty_body.spice.
.param duty=0.6
.include seq_duty_body.spice
.end
