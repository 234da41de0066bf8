# Control-language traps in the smoke deck

- A `let done = ...` in `.control` replaced the waveform of node `done`, because a node voltage is just a vector of that name. `wrdata` then printed a constant and `meas ... when v(done)` failed. The deck now names its own vectors `final_code`, `final_done` and so on.
- In `.control`, `>` redirects output, so a comparison must be written `gt`.
- A `.param` is not visible in `.control`. The deck passes the supply with `.csparam vddd = {vddd}`.
