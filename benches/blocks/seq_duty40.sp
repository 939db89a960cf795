seq_duty40: the sequencer's ck at clk duty 40 % (200 kHz, 2u high): ck must stay at 50 %
.param duty=0.4
.include seq_duty_body.spice
.end
