# Macro bench stalled at the cold corners

In the whole sign-off run of commit b754e9c (`signoff run signoff/midlife_sram.toml -j 8`) the macro bench finished at tt, ff_hot and fs_hot in 1601 to 1788 s of CPU and did not finish within its 30-minute time-out at ss_cold and sf_cold. The spare-cell bench, which uses the same deck, did not finish at ss_cold. A copy of the ss_cold macro deck cut to 455 ns had reached only 30 ns after 21 minutes, and a step cap of 500 ps or 1 ns, a relative tolerance of 5e-3 or trtol = 20 did not help (those copies had reached 9 to 36 ns in the same time, five runs sharing the machine).

The cause is the operating point. The deck gave the 256 data cells no initial state, so the operating point has to find one for each symmetric cell. At tt the direct Newton iteration converges. At ss_cold it fails, dynamic gmin stepping takes about four minutes, and the transient that follows leaves the cells near their metastable point, from which they resolve in very small steps. The ss_cold deck cut to 10 ns took 859 s of CPU.

The macro deck now sets a `.nodeset` of q = 0 and qb = VDD on every data cell. A nodeset is only the initial guess of the operating point and is released in the transient, and every word is written before it is read, so the bench's function is unchanged. With the nodesets the same 10 ns deck at ss_cold took 52 s, of which 29 s was the operating point and 18 s the transient (111 accepted and 16 rejected time points). The same cut deck at tt, without nodesets, took 22 s.

After the change, `signoff sim signoff/midlife_sram.toml macro --corner ss_cold --samples 0` gave bit_errors 0 and poll_cycles 19 in 1680 s of CPU, and the CI run of commit 00c5aef passed the macro and spare-cell benches at all five corners.

The nodesets turned out not to hold. Gmin stepping leaves them behind, and the data cells still started at their metastable point at both cold corners. The deck now starts every bistable node with `.ic`, as the note on the defined start of the macro deck describes.
