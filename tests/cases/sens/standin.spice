* Stand-in divider with known thresholds

* Test-only behavioural cell, never part of the product. The test sets
* standin_lock and standin_free in mVpp, and standin_speed as a multiple of
* fin/2. Above lock the outputs lock to fin/2. Between free and lock they run
* free at speed x fin/2. Below both they stay flat.
.subckt cmldiv2 vdd vss clk_p clk_n ibias i_p i_n q_p q_n
+ lock={standin_lock} free={standin_free} speed={standin_speed}
Rbias ibias vss 10k

* Track the peak of the differential clock
Bclk cd vss V = v(clk_p) - v(clk_n)
Bpeak vss peak I = max(v(cd) - v(peak), 0)
Cpeak peak vss 1p
Rpeak peak vss 1meg

* Gate each behaviour on its threshold
* A 0.2 mV gate width keeps a step 1.25 mV below a threshold fully off.
Block gl vss V = 0.5 * (1 + tanh((v(peak) - {lock / 2000}) / 0.2m))
Bfree gf vss V = 0.5 * (1 + tanh((v(peak) - {free / 2000}) / 0.2m))
Bband band vss V = max(v(gf) - v(gl), 0)

* Drive I and Q 90 degrees apart
* Delay them a quarter input period, since an output edge that falls on an
* input edge leaves the counter's pairing to the rounding of the time step.
Bi iw vss V = v(gl) * tanh(8 * sin(pi * {fin} * (time - {0.25 / fin}))) + v(band) * tanh(8 * sin(pi * {speed * fin} * (time - {0.25 / fin})))
Bq qw vss V = -v(gl) * tanh(8 * cos(pi * {fin} * (time - {0.25 / fin}))) - v(band) * tanh(8 * cos(pi * {speed * fin} * (time - {0.25 / fin})))
Bip i_p vss V = 0.8 + 0.1 * v(iw)
Bin i_n vss V = 0.8 - 0.1 * v(iw)
Bqp q_p vss V = 0.8 + 0.1 * v(qw)
Bqn q_n vss V = 0.8 - 0.1 * v(qw)
.ends cmldiv2
