* VCO start-up from the latched state at the reset codes (band 8, vctrl 0 V) and from a supply ramp

* cp_bias is not a library cell, so signoff does not supply it. The pump's file brings it in.
.include $ROOT/cells/cp.spice

* Each copy's VCO is biased as in the core, through its own copy of the pump's bias cell
* with 20 uA into the master.

* copy a: latched at the reset codes, band 8 and vctrl 0 V, each true node equal to its complement,
* alternating around the ring
vsup_a vdd_a 0 {vdd}
vctl_a vctrl_a 0 0
ibias_src_a vdd_a ibias_in_a 20u
xbias_a 0 ibias_in_a ibias_a cp_bias
xvco_a vdd_a 0 vctrl_a ibias_a 0 0 0 vdd_a a_p1 a_n1 a_p2 a_n2 a_p3 a_n3 a_p4 a_n4 vco
xbuf_a vdd_a 0 a_p1 a_n1 a_p2 a_n2 a_p3 a_n3 a_p4 a_n4 a_ck0 a_ck90 a_ck180 a_ck270 clk_buf
* clock loads: latch 15 fF, mux 10 fF, divider and retiming 20 fF, wire 10 fF each
ca0 a_ck0 0 55f
ca90 a_ck90 0 25f
ca180 a_ck180 0 35f
ca270 a_ck270 0 25f
.ic v(a_p1)={vdd} v(a_n1)={vdd} v(a_p2)=0 v(a_n2)=0 v(a_p3)={vdd} v(a_n3)={vdd} v(a_p4)=0 v(a_n4)=0

* copy b: supply ramp in reset, band 8, vmid_en low and vint at 0 V
* In the core the replica amplifier buffers vint onto vref. A wire stands in for it
* here, so vctrl sees R to the 220 pF of vint and vref together.
* The reference ramps with the supply into the pump's bias master, as in the core.
vsup_b vdd_b 0 pwl(0 0 10n {vdd})
ibias_src_b vdd_b ibias_in_b pwl(0 0 10n 20u)
xbias_b 0 ibias_in_b ibias_b cp_bias
xlf_b vdd_b 0 vctrl_b vint_b vint_b 0 loop_filter
xvco_b vdd_b 0 vctrl_b ibias_b 0 0 0 vdd_b b_p1 b_n1 b_p2 b_n2 b_p3 b_n3 b_p4 b_n4 vco
xbuf_b vdd_b 0 b_p1 b_n1 b_p2 b_n2 b_p3 b_n3 b_p4 b_n4 b_ck0 b_ck90 b_ck180 b_ck270 clk_buf
cb0 b_ck0 0 55f
cb90 b_ck90 0 25f
cb180 b_ck180 0 35f
cb270 b_ck270 0 25f

.control
set num_threads=1
save a_p1 a_n1 a_p2 a_n2 a_p3 a_n3 a_p4 a_n4 b_p1 b_n1 b_p2 b_n2 b_p3 b_n3 b_p4 b_n4 vdd_a vint_b
* A 25 ns run holds every start seen so far and the cycle after it (under 11 ns in the 248 starts
* of the clean-clone runs at 756d3f6 and 8dd0536), so the full 120 ns run follows, from the
* beginning, only where a copy has not started.
foreach tstop 25n 120n
  tran 20p $tstop 0 20p
  let vsup = v(vdd_a)[length(v(vdd_a)) - 1]
  let full = 0.8*vsup
  let half = 0.5*vsup
  let started = 0

  * Every measurement starts from a sentinel, because a failed meas keeps the old value.
  * Copy b is timed from the end of its ramp. Its ring can already run while vdd rises,
  * and no node can swing to 90% of the final supply before the supply gets there.
  let from_a = 0
  let from_b = 10n

  foreach copy a b
    * start: p1 and n1 first stand 80% of the supply apart
    let diff = v({$copy}_p1) - v({$copy}_n1)
    let t_on = -1
    let t_from = from_{$copy}
    meas tran t_on when diff=$&full rise=1 td=$&t_from
    let ok = t_on gt 0

    * the next cycle must pass the eight phases in ring order
    let t_edge = t_on
    let t_first = -1
    foreach node p1 n2 p3 n4 n1 p2 n3 p4 p1
      if ok
        let t_next = -1
        meas tran t_next when v({$copy}_{$node})=$&half rise=1 td=$&t_edge
        let ok = t_next gt t_edge
        let t_edge = t_next
        if t_first lt 0
          let t_first = t_next
        end
      end
    end

    * and every node must swing within 10% of both rails over that cycle
    foreach node p1 n1 p2 n2 p3 n3 p4 n4
      if ok
        let low = vsup
        let high = 0
        meas tran low min v({$copy}_{$node}) from=$&t_first to=$&t_edge
        meas tran high max v({$copy}_{$node}) from=$&t_first to=$&t_edge
        let ok = (low lt 0.1*vsup) & (high gt 0.9*vsup)
      end
    end

    if ok
      let started = started + 1
      let start_{$copy} = t_on*1e9
    else
      echo copy $copy did not start with the phases in order
    end
  end
  if started eq 2
    break
  end
end

* print both or nothing, so one failed copy fails the run
if started eq 2
  echo "start_ns = $&start_a"
  echo "start_ns = $&start_b"
end
.endc
.end
