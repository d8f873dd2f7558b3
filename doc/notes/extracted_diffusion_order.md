# P1 search failed on the extracted column

The first extraction of the drawn sensor column (`signoff extract signoff/sensor_column.toml sensor_column`) gave a netlist in which `python3 -m midlife.netlist` stopped with "cell x6 has no P2 opposite x7". The search took the third node of a load PMOS as its source and looked for VDD_S there. Magic names either diffusion of a MOS the drain, and in that netlist every P2 and some P1 devices had VDD_S as their first node, so their cells were not found.

The search now accepts a load with VDD_S on either diffusion and the cell's node on the other, and it still refuses a device with both diffusions on VDD_S. The netlist tests swap the diffusions of every other load in the flat test column and expect the same 16 cells. On the extracted column the search finds one P1 in each of the 16 cells, each with its q and qb nets.
