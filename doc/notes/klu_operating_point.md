# Macro bench failed at ff_hot under KLU

## Failure

With the macro deck on ngspice's KLU solver, the CI run of commit b511e13 ended in SIGNOFF FAIL for `signoff/midlife_sram.toml`. The macro bench at ff_hot simulated all 105 cycles, but ngspice had printed "Warning: singular matrix: check node xcore.xperiphery0.xsa.sae_b", and the benches' runner takes a singular matrix as a failed run. The rows function, poll_cycles and spare_write had no figure at ff_hot. The other four corners passed.

## Cause

The warning comes from the operating point's direct Newton iteration. That iteration failed at every corner under KLU, and at ff_hot under Sparse too (a copy of the ff_hot deck cut to 2 ns), and dynamic gmin stepping then found the point each time. Only at ff_hot did KLU's failed attempt also report a singular matrix. The node is the output of the sense amplifier's SAE inverter, driven through both of its devices, so the warning marks the failed attempt and not a floating node.

## Fix

The macro deck sets `.options noopiter`, which skips the direct iteration and starts with gmin stepping, the path that every corner took anyway. The cut ff_hot deck then printed no warning. The full bench at ff_hot passed (`signoff sim` on commit b511e13 with noopiter), and the CI run of commit 65da3dc passed at every corner. The runner still fails any run that reports a singular matrix.
