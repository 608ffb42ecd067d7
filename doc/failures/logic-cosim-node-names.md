# dac_logic outputs stuck low

The first co-simulation of `dac_logic` ran without an error, but every output stayed at 0 V, reset included. The digital nodes of the bridges and of `d_cosim` were named after the ports (`clk`, `rst_n`, `cmp`, `ready`), and ngspice folds case, so they landed on the analog port nets of the same name. We now give every digital node a `_d` suffix and every bridge output an `_a` suffix, and the outputs follow the RTL.
