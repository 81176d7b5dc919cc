# model: Verilator reset at time zero

Seen: the first model run (default parameters) drifted by +195 TDC steps per cycle; the logic's
outputs showed en_dco high but band 0 and fine code 0, so the DCO ran 29% slow.

Cause: the flops have an asynchronous reset (`negedge rst_n`). The deck holds `rstn` low from
time 0, so the compiled logic never saw a falling edge of `rst_n`: Verilator starts its
variables at 0 and triggers nothing for a signal that starts at its initial value. The reset
branch never ran, every register started at 0, and only the flops that load on every clock
(en_dco) came right.

Fix: the co-simulation build passes `--x-initial-edge` to Verilator, so an input that starts
at 0 counts as a falling edge at the first evaluation. The next run (same parameters) loaded
the presets and locked in 15 cycles. Decks may still hold `rstn` low from time 0.
