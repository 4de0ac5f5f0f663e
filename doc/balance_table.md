| Run | Before balance (mV) | After balance (mV) |
|---|---|---|
| tt | 0.01 | 1.59 |
| tt_sample_1 | -0.17 | 1.42 |
| tt_sample_2 | -0.36 | 1.22 |
| tt_sample_3 | -0.12 | 1.47 |
| tt_sample_4 | 0.49 | -2.59 |
| tt_sample_5 | 0.12 | 1.70 |
| tt_sample_6 | 0.23 | 1.81 |
| tt_sample_7 | 0.17 | 1.79 |
| tt_sample_8 | -0.23 | 1.38 |
| tt_sample_9 | -0.65 | 2.50 |
| tt_sample_10 | -0.83 | -2.40 |
| largest magnitude | -0.83 | -2.59 |
