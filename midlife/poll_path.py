"""Reduced decks of the macro's poll path"""

WORDLINES = " ".join(f"wl{row}" for row in range(16))


def blocks():
    """The timing block, row decoder, sensor slice with its periphery and SOUT buffer, as in the core."""
    return f"""xtiming clk acc rd wr swr collapse reset wlen sae pre_n wden wden_s hdr_n hold_n dis rst vdd vss timing
xdecoder row0 row1 row2 row3 wlen {WORDLINES} vdd vss row_decoder
xsensor bl16 blb16 {WORDLINES} rst hdr_n hold_n dis vdd_s vdd vss sensor_slice
xperiphery16 bl16 blb16 pre_n sae wden_s wd16 sout_sa vdd vss periphery
xsout sout sout_sa vdd vss sg13g2_buf_2
csout sout 0 5f"""


def wire_loads():
    """The core's estimated wire loads on the wordlines and the periphery's control lines."""
    return "\n".join([f"cwl{row} wl{row} vss 8f" for row in range(16)]
                     + ["cwlen wlen vss 12f", "cpre pre_n vss 12f", "csae sae vss 12f",
                        "cwden wden vss 12f", "cwdens wden_s vss 2f"])


def gate_loads(rows, precharge=True):
    """Kit devices with the gate width that the 16 data columns hang on each control line.

    rows are the wordlines that get the 32 access devices of their data cells; a deck
    that places real data cells on a wordline leaves it out. precharge=False leaves out
    the PRE_N load for a deck that places the data columns' precharge units itself.
    """
    lines = ["* wordline: 32 access devices of 0.30 um, source and drain on precharged bitlines"]
    lines += [f"xaccess{row} vdd wl{row} vdd vss sg13_lv_nmos w=9.6u l=0.13u ng=32" for row in rows]
    if precharge:
        lines += ["* PRE_N: 16 precharge units of 0.6, 0.6 and 0.4 um",
                  "xpre_load vdd pre_n vdd vdd sg13_lv_pmos w=25.6u l=0.13u ng=16"]
    lines += ["* SAE: 16 sense amplifiers, isolation and inverter PMOS 1.8 um, tail and inverter NMOS 1.3 um",
              "xsae_load_p vdd sae vdd vdd sg13_lv_pmos w=28.8u l=0.13u ng=16",
              "xsae_load_n vss sae vss vss sg13_lv_nmos w=20.8u l=0.13u ng=16",
              "* WDEN: 16 write drivers, inverter of 0.6 and 0.3 um",
              "xwden_load_p vdd wden vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=16",
              "xwden_load_n vss wden vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16"]
    return "\n".join(lines)
