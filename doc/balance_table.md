| Run | Before balance (mV) | After balance (mV) |
|---|---|---|
| tt | -0.14 | 1.41 |
| tt_sample_1 | -0.54 | 1.00 |
| tt_sample_2 | 1.23 | 4.37 |
| tt_sample_3 | -0.17 | 1.47 |
| tt_sample_4 | -1.02 | 0.58 |
| tt_sample_5 | -0.21 | 1.45 |
| tt_sample_6 | 0.21 | -1.45 |
| tt_sample_7 | 0.22 | 3.45 |
| tt_sample_8 | -1.08 | 0.52 |
| tt_sample_9 | -0.64 | -2.10 |
| tt_sample_10 | 0.07 | -1.53 |
| largest magnitude | 1.23 | 4.37 |
