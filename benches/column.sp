One data column at 100 MHz

.include spice/levels/array_column.spice
.include spice/levels/periphery.spice

.param cyc=10n edge=100p
.param wl_on=2.0n wl_off=5.0n data_on=1.0n sae_on=5.0n sae_off=9.3n
.param pre_off=0.3n pre_on=5.3n
.param middle=0

vsup vdd 0 {vdd}

* Column under test
xcol bl blb wl0 wlmid wlmid wlmid wlmid wlmid wlmid wlmid wlmid wlmid wlmid wlmid wlmid
+ wlmid wlmid wl15 vdd 0 array_column
xper bl blb pre_n sae wden data dout vdd 0 periphery

* Output load
xload dout_load dout vdd 0 sg13g2_buf_2

* Control lines also feed the other 16 columns, with 40 um of wire at 0.2 fF/um.
* Input charge per column at tt: pre_n 2.0 fF, sae 5.9 fF, wden 1.8 fF, wl 0.8 fF.
* SAE and PRE_N get a buf_8, since a buf_2 edge into 100 fF at ss_cold lets the
* precharge start before SAE has isolated the sense amplifier.
cload_pre   pre_n 0 40f
cload_sae   sae   0 103f
cload_wden  wden  0 37f
cload_wl0   wl0   0 20f
cload_wl15  wl15  0 20f

* Control buffers
xbuf_wl0   wl0   wl0_in   vdd 0 sg13g2_buf_2
xbuf_wl15  wl15  wl15_in  vdd 0 sg13g2_buf_2
xbuf_wlmid wlmid wlmid_in vdd 0 sg13g2_buf_2
xbuf_pre   pre_n pre_in   vdd 0 sg13g2_buf_8
xbuf_sae   sae   sae_in   vdd 0 sg13g2_buf_8
xbuf_wden  wden  wden_in  vdd 0 sg13g2_buf_2
xbuf_data  data  data_in  vdd 0 sg13g2_buf_2

* Cycle plan, with m the value that rows 1 to 14 hold
*  0 write row 0 to not m     1 write row 15 to m
*  2 read row 0 (not m)       3 read row 15 (m)
*  4 write row 0 to m         5 write row 15 to not m
*  6 read row 0 (m)           7 read row 15 (not m)

* Precharge in every low half
vpre pre_in 0 pulse(0 {vdd} {pre_off-edge/2} {edge} {edge} {pre_on-pre_off-edge} {cyc})

* Wordlines, rows 1 to 14 held low
vwl0 wl0_in 0 pwl(0 0
+ {0*cyc+wl_on-edge/2} 0 {0*cyc+wl_on+edge/2} {vdd} {0*cyc+wl_off-edge/2} {vdd} {0*cyc+wl_off+edge/2} 0
+ {2*cyc+wl_on-edge/2} 0 {2*cyc+wl_on+edge/2} {vdd} {2*cyc+wl_off-edge/2} {vdd} {2*cyc+wl_off+edge/2} 0
+ {4*cyc+wl_on-edge/2} 0 {4*cyc+wl_on+edge/2} {vdd} {4*cyc+wl_off-edge/2} {vdd} {4*cyc+wl_off+edge/2} 0
+ {6*cyc+wl_on-edge/2} 0 {6*cyc+wl_on+edge/2} {vdd} {6*cyc+wl_off-edge/2} {vdd} {6*cyc+wl_off+edge/2} 0)
vwl15 wl15_in 0 pwl(0 0
+ {1*cyc+wl_on-edge/2} 0 {1*cyc+wl_on+edge/2} {vdd} {1*cyc+wl_off-edge/2} {vdd} {1*cyc+wl_off+edge/2} 0
+ {3*cyc+wl_on-edge/2} 0 {3*cyc+wl_on+edge/2} {vdd} {3*cyc+wl_off-edge/2} {vdd} {3*cyc+wl_off+edge/2} 0
+ {5*cyc+wl_on-edge/2} 0 {5*cyc+wl_on+edge/2} {vdd} {5*cyc+wl_off-edge/2} {vdd} {5*cyc+wl_off+edge/2} 0
+ {7*cyc+wl_on-edge/2} 0 {7*cyc+wl_on+edge/2} {vdd} {7*cyc+wl_off-edge/2} {vdd} {7*cyc+wl_off+edge/2} 0)
vwlmid wlmid_in 0 0

* Write enable and data
vwden wden_in 0 pwl(0 0
+ {0*cyc+wl_on-edge/2} 0 {0*cyc+wl_on+edge/2} {vdd} {0*cyc+wl_off-edge/2} {vdd} {0*cyc+wl_off+edge/2} 0
+ {1*cyc+wl_on-edge/2} 0 {1*cyc+wl_on+edge/2} {vdd} {1*cyc+wl_off-edge/2} {vdd} {1*cyc+wl_off+edge/2} 0
+ {4*cyc+wl_on-edge/2} 0 {4*cyc+wl_on+edge/2} {vdd} {4*cyc+wl_off-edge/2} {vdd} {4*cyc+wl_off+edge/2} 0
+ {5*cyc+wl_on-edge/2} 0 {5*cyc+wl_on+edge/2} {vdd} {5*cyc+wl_off-edge/2} {vdd} {5*cyc+wl_off+edge/2} 0)
vdata data_in 0 pwl(0 {vdd*(1-middle)}
+ {1*cyc+data_on-edge/2} {vdd*(1-middle)} {1*cyc+data_on+edge/2} {vdd*middle}
+ {5*cyc+data_on-edge/2} {vdd*middle} {5*cyc+data_on+edge/2} {vdd*(1-middle)})

* Sense enable
vsae sae_in 0 pwl(0 0
+ {2*cyc+sae_on-edge/2} 0 {2*cyc+sae_on+edge/2} {vdd} {2*cyc+sae_off-edge/2} {vdd} {2*cyc+sae_off+edge/2} 0
+ {3*cyc+sae_on-edge/2} 0 {3*cyc+sae_on+edge/2} {vdd} {3*cyc+sae_off-edge/2} {vdd} {3*cyc+sae_off+edge/2} 0
+ {6*cyc+sae_on-edge/2} 0 {6*cyc+sae_on+edge/2} {vdd} {6*cyc+sae_off-edge/2} {vdd} {6*cyc+sae_off+edge/2} 0
+ {7*cyc+sae_on-edge/2} 0 {7*cyc+sae_on+edge/2} {vdd} {7*cyc+sae_off-edge/2} {vdd} {7*cyc+sae_off+edge/2} 0)

* Start from a defined state, every write a flip
.ic v(xper.xsa.hold)={vdd*middle} v(xper.xsa.hold_b)={vdd*(1-middle)}
.ic v(xcol.xcell0.q)={vdd*middle} v(xcol.xcell0.qb)={vdd*(1-middle)}
.ic v(xcol.xcell15.q)={vdd*(1-middle)} v(xcol.xcell15.qb)={vdd*middle}
.ic v(xcol.xcell1.q)={vdd*middle} v(xcol.xcell1.qb)={vdd*(1-middle)}
.ic v(xcol.xcell2.q)={vdd*middle} v(xcol.xcell2.qb)={vdd*(1-middle)}
.ic v(xcol.xcell3.q)={vdd*middle} v(xcol.xcell3.qb)={vdd*(1-middle)}
.ic v(xcol.xcell4.q)={vdd*middle} v(xcol.xcell4.qb)={vdd*(1-middle)}
.ic v(xcol.xcell5.q)={vdd*middle} v(xcol.xcell5.qb)={vdd*(1-middle)}
.ic v(xcol.xcell6.q)={vdd*middle} v(xcol.xcell6.qb)={vdd*(1-middle)}
.ic v(xcol.xcell7.q)={vdd*middle} v(xcol.xcell7.qb)={vdd*(1-middle)}
.ic v(xcol.xcell8.q)={vdd*middle} v(xcol.xcell8.qb)={vdd*(1-middle)}
.ic v(xcol.xcell9.q)={vdd*middle} v(xcol.xcell9.qb)={vdd*(1-middle)}
.ic v(xcol.xcell10.q)={vdd*middle} v(xcol.xcell10.qb)={vdd*(1-middle)}
.ic v(xcol.xcell11.q)={vdd*middle} v(xcol.xcell11.qb)={vdd*(1-middle)}
.ic v(xcol.xcell12.q)={vdd*middle} v(xcol.xcell12.qb)={vdd*(1-middle)}
.ic v(xcol.xcell13.q)={vdd*middle} v(xcol.xcell13.qb)={vdd*(1-middle)}
.ic v(xcol.xcell14.q)={vdd*middle} v(xcol.xcell14.qb)={vdd*(1-middle)}

.control
set num_threads=1
save v(bl) v(blb) v(sae) v(dout) v(vdd) v(xcol.xcell1.q) v(xcol.xcell14.q)

let errors = 0
let split_min = 10
let sa_max = 0
let residue_max = 0
let imbalance_max = 0
let start_offset_max = 0
let start_imbalance_max = 0

* Reads: cycle, and whether the value read is m
compose read_cycle values 2 3 6 7
compose read_same values 0 1 1 0

foreach middle 0 1
  alterparam middle = $middle
  reset
  tran 20p 81n

  let supply = v(vdd)[0]
  let half = supply / 2
  let high = 0.9 * supply
  let low = 0.1 * supply
  set half_v = $&half
  set high_v = $&high
  set low_v = $&low

  let previous_ok = 1
  let previous_expected = $middle
  let index = 0
  while index < length(read_cycle)
    let cycle = read_cycle[index]
    let expected = read_same[index] eq $middle
    let start = cycle * 10e-9
    let sample = start + 10e-9
    set start_v = $&start
    set sample_v = $&sample

    * dout at the next rising edge
    meas tran probe_dout find v(dout) at=$sample_v
    let ok = (probe_dout gt half) eq expected
    let errors = errors + 1 - ok

    * neighbours still hold m
    meas tran probe_row1 find v(xcol.xcell1.q) at=$sample_v
    meas tran probe_row14 find v(xcol.xcell14.q) at=$sample_v
    let errors = errors + 1 - ((probe_row1 gt half) eq $middle)
    let errors = errors + 1 - ((probe_row14 gt half) eq $middle)

    * split when SAE fires
    meas tran probe_sae when v(sae)=$half_v rise=1 td=$start_v
    meas tran probe_bl find v(bl) when v(sae)=$half_v rise=1 td=$start_v
    meas tran probe_blb find v(blb) when v(sae)=$half_v rise=1 td=$start_v
    let split = abs(probe_bl - probe_blb)
    if split < split_min
      let split_min = split
    end

    * SAE to dout at full swing, where dout must move
    if ok and previous_ok and (expected ne previous_expected)
      if expected
        meas tran probe_dout_edge when v(dout)=$high_v rise=1 td=$start_v
      else
        meas tran probe_dout_edge when v(dout)=$low_v fall=1 td=$start_v
      end
      let sa_delay = probe_dout_edge - probe_sae
      if sa_delay > sa_max
        let sa_max = sa_delay
      end
    end
    let previous_ok = ok
    let previous_expected = expected
    let index = index + 1
  end

  * Bitlines at each rising edge, and when the next wordline rises
  let cycle = 1
  while cycle < 8
    let edge_time = cycle * 10e-9
    let wl_time = edge_time + 1.9e-9
    set edge_v = $&edge_time
    set wl_v = $&wl_time
    meas tran probe_edge_bl find v(bl) at=$edge_v
    meas tran probe_edge_blb find v(blb) at=$edge_v
    let residue_max = max(residue_max, max(abs(supply - probe_edge_bl), abs(supply - probe_edge_blb)))
    let imbalance_max = max(imbalance_max, abs(probe_edge_bl - probe_edge_blb))
    meas tran probe_wl_bl find v(bl) at=$wl_v
    meas tran probe_wl_blb find v(blb) at=$wl_v
    let start_offset_max = max(start_offset_max, max(abs(supply - probe_wl_bl), abs(supply - probe_wl_blb)))
    let start_imbalance_max = max(start_imbalance_max, abs(probe_wl_bl - probe_wl_blb))
    let cycle = cycle + 1
  end
end

let split_mv = 1000 * split_min
let sa_ps = 1e12 * sa_max
let residue_mv = 1000 * residue_max
let imbalance_mv = 1000 * imbalance_max
let start_offset_mv = 1000 * start_offset_max
let start_imbalance_mv = 1000 * start_imbalance_max
echo "bit_errors = $&errors"
echo "bitline_split_mv = $&split_mv"
echo "sa_delay_ps = $&sa_ps"
echo "precharge_residue_mv = $&residue_mv"
echo "precharge_imbalance_mv = $&imbalance_mv"
echo "read_start_offset_mv = $&start_offset_mv"
echo "read_start_imbalance_mv = $&start_imbalance_mv"
.endc
.end
