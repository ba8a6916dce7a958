# Model bench: first runs

The first runs of the model's command bench (signoff sim, model, tt, on a scratch configuration that added the bench) stopped three times, each loudly, before it gave a figure.

- `meas ac ... find re(y_out)` failed with "no such vector", because a measure takes a vector and not an expression. The real and imaginary parts of the admittance are now vectors of their own.
- The input noise was read from plot noise1, which did not exist: after an operating point and two AC sweeps the one-point noise sweep's densities are the current plot. The bench reads them there.
- The trim step subtracted two servo voltages held in different plots, and the first was gone after `reset`. Both are now echoed and subtracted in the script.

With these the bench read 0.24 % against the transistor AC run at tt, and 0.21 and 0.23 % at slow_cold and fast_hot.
