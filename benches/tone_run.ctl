* 3 reset (or idle) samples, 16 ramp, 32 warm-up and 256 recorded, one spare
tran 0.5n 4.85u 0 2n
.include counts.ctl
.include tone_record.ctl
