# Systematic offset of the drawn sense amplifier

The sense amplifier's three matched pairs are interdigitated (ABAB) with poly dummies, and sense_t and sense_c are wired as mirror images of each other about the block's centre line. Each latch row holds two islands of two fingers, each in the order sense_t drain, A finger, source, B finger, sense_c drain, and the isolation row holds four one-finger islands in the order sense_t and bl, blb and sense_c, sense_t and bl, blb and sense_c. Every latch finger has a dummy on its outer side and its partner on its inner side, and every isolation finger has a dummy on both sides. If you mirror the core about x = 0 and exchange sense_t with sense_c and bl with blb, you get the same core back. The script checks this for every drain, gate contact and bit-line source it places.

Each sense drain runs as one straight Metal1 column from its isolation device through the latch PMOS down to the latch NMOS. The latch gates are contacted between the two rows, and the gap there holds, from the top, the vdd line with its n-well taps, the sense_t lane, the sense_c lane and a vdd shield line. Each lane joins its net's two columns and two gates on Metal2. The two lanes and the layers of the bit lines' crossing are the only parts that are not mirrored. The shield gives the sense_c lane the same neighbour below that the vdd line gives the sense_t lane above. The bit lines use the same scheme above the isolation row, on two Metal2 lanes that cross once at the centre line, where bl drops to Metal1.

## The failure

The sense_amp_offset bench bisects the bitline split at SAE for the input that flips DOUT. Without mismatch, the schematic reads -0.1 mV at every corner, which is the last interval of the bisection around zero (0.195 mV wide). A negative offset means that DOUT reads 1 with BL below BLB, so sense_t was favoured.

The first drawing put the pairs in common centroid (ABBA). Its sense_t drains sat at the outer ends of every row and its sense_c drains beside the centre line, so the two sense nodes could not be mirror images. The first extraction read -63 mV at tt. Removing groups of wiring capacitors from the extracted netlist in a copy of the bench's deck showed the causes. SAE coupled more to sense_t than to sense_c, the tail more to sense_c than to sense_t, and sense_t carried more capacitance in all. SAE rises and the tail falls when the latch fires, so all three helped sense_t. The sense nodes without any wiring capacitance read -0.1 mV again, as in the schematic.

## Changes and their offsets

| Change | Commit | Offset at tt |
|---|---|---|
| first drawing, ABBA: tail strap beside the sense_c strap, SAE on a Metal3 line through the centre over the sense_c drop | 1b73488 | -63.0 mV |
| tail split into two fingers under a poly SAE bar that mirrors the isolation bar about the latch, SAE joined between the two bars by poly at the block's edges | | -34.5 mV |
| every latch gate run to both straps, with a poly pad under the strap that does not contact it | 5642320 | -25.1 mV |
| pairs interdigitated (ABAB), sense nodes wired as mirror images on two lanes between the latch rows with a vdd shield | 9426e9a | -0.49 mV |
| bl and blb also drawn as mirror images, crossed once at the centre | bb6ad1c | -0.49 mV |

The drawing of commit 9426e9a read -0.49 mV at every corner but failed the sign-off row. In 7 of its 30 mismatch samples the bench stopped at the bisection's first step (0 mV asked), because the bitline split at SAE was up to -1.14 mV, over the bench's 1 mV tolerance. Its bl strap was on Metal1 and its blb strap on Metal2 just above three isolation gates, so SAE coupled 0.096 fF to blb and 0.055 fF to bl and pulled blb up before SAE reached half of VDD. The drawing before had 0.063 fF to bl and 0.057 fF to blb, and a split of +0.07 mV at that step. Three crossings of the mirrored bit lines were extracted:

| Crossing of bl | bl to SAE | blb to SAE | bl to sense_t | blb to sense_c |
|---|---|---|---|---|
| Metal3 jog at the centre | 0.132 fF | 0.069 fF | 0.065 fF | 0.070 fF |
| Metal1 jog along the lower lane | 0.079 fF | 0.074 fF | 0.082 fF | 0.068 fF |
| Metal1 along the upper lane and down the bl column (kept) | 0.074 fF | 0.074 fF | 0.072 fF | 0.068 fF |

The Metal3 jog lies beside the SAE line, which is also on Metal3. With the crossing kept, the split at SAE for 0 mV asked is within 0.02 mV of zero at every corner.

A variant of commit 9426e9a without the shield line was 0.025 um shorter and gave sense_t 0.67 fF more wiring than sense_c, so the shield was kept.

## Figures

Wiring capacitance is the sum of the extracted netlist's wiring capacitors on each net (`signoff extract signoff/sense_amp.toml sense_amp`). The earlier columns are the drawing of commit 5642320 (unchanged up to 9dc50fd), and the later ones that of commit bb6ad1c.

| Wiring | sense_t, earlier | sense_c, earlier | sense_t, later | sense_c, later |
|---|---|---|---|---|
| total | 4.641 fF | 4.584 fF | 5.737 fF | 5.739 fF |
| to SAE | 0.496 fF | 0.422 fF | 0.268 fF | 0.265 fF |
| to the tail | 0.251 fF | 0.443 fF | 0.238 fF | 0.240 fF |
| to vdd | 1.128 fF | 0.884 fF | 1.899 fF | 1.869 fF |
| between sense_t and sense_c | 1.106 fF | | 1.865 fF | |

The offset without mismatch comes from `signoff sim signoff/sense_amp.toml sense_amp_offset --corner CORNER --samples 0` on commit bb6ad1c. The earlier column was run by the same bench on the extraction of commit 9dc50fd, with the corner headers that signoff wrote for the later runs.

| Corner | Earlier drawing | Later drawing |
|---|---|---|
| tt | -25.10 mV | -0.49 mV |
| ss_cold | -22.75 mV | -0.49 mV |
| ff_hot | -25.10 mV | -0.68 mV |
| sf_cold | -23.34 mV | -0.49 mV |
| fs_hot | -22.17 mV | -0.49 mV |

The sign-off run of commit bb6ad1c (`signoff run signoff/sense_amp.toml -j 2`) passes with an offset sigma of 14.36 mV over the 30 mismatch samples at tt, and a mean of +2.0 mV, against 9.67 mV and -23.2 mV for the earlier drawing. The schematic gives 10.9 mV over the same 30 seeds. The extractions number their devices differently, so each drawing gets different draws from the same seeds. With a 10 mV gate shift in series with both fingers of one device, the offset moves by nearly the same amount in both drawings: 10.7 and 10.4 mV for the sense_t latch NMOS, 0.59 mV for the sense_t latch PMOS and -0.39 mV for the sense_t isolation device. The wider sigma is therefore a matter of the draws, not of the drawing. Over 100 samples at tt (`--samples 100`, commit bb6ad1c) the extracted block gives a sigma of 12.53 mV and a mean of +1.9 mV, and the schematic 12.22 mV and +0.4 mV.

The block became 0.755 um shorter (5.40 x 15.895 um at that commit), because the sense straps above and below the latch rows are gone. Its ports keep their x positions (bl at -0.55 um and blb at +0.55 um on the top edge, dout at +0.255 um on the bottom edge), and the vdd and vss lines move up with the rows. Each sense node carries about 1.1 fF more wiring, and the two nodes couple 0.76 fF more to each other. In a copy of the bench's circuit with a fixed split of 150 mV, the smallest that the access cycle allows, DOUT rises 525 ps after SAE at ss_cold against 504 ps before, and 309 ps at tt against 299 ps.
