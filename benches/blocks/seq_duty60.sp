seq_duty60: the sequencer's ck at clk duty 60 % (200 kHz, 3u high): ck must stay at 50 %
.param duty=0.6
.include seq_duty_body.spice
.end
