# Step bench C(PG) point at ff_cold

After the transient, the step bench sets every source to its code-255 value and runs an AC point to read C(PG). With the symmetric gate amplifier that operating point did not converge at ff_cold ("Transient op failed, timestep too small" from the AC's operating point), so the step bench gave no figure there (signoff sim signoff/dac.toml step --corner ff_cold, working tree of commit 8d12d7d). The same deck with the transient removed converged at code 255 but failed at the code-1 point, and converged at both with `.option noopiter`, which goes straight to gmin stepping instead of a plain Newton start.

Fix: the step bench sets noopiter beside its raised iteration limits. At tt the bench gives the same figures with and without it (settle, code-1 current and both C(PG) points).
