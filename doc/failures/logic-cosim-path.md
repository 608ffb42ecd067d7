# Finding the compiled RTL from a sign-off run

A relative path in the `sim_args` of `d_cosim` is opened from the run folder, which sign-off places deep inside `build/`, and ngspice expands no environment variable there. The path is also lowercased on the way in, so a folder with a capital letter cannot be opened. A deck that includes `dac_logic` now sets `.param dac_ctrl_vvp="$ROOT/build/rtl/dac_ctrl.vvp"`, which sign-off fills in, and `dac_logic` passes the parameter to `sim_args`. The project must therefore be checked out under a path without capitals.
