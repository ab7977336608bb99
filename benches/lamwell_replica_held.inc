* replica result: at the fall of each trial's sae and at the sampling edge that follows, a fail
* before the last trial and a pass at it, and one trial for each code below the kept one
let repq_held_errors = 0
if ready_edge gt first_trial_edge
  let edge = first_trial_edge
  while edge lt ready_edge
    let edge_at = clock_start + edge*period
    let sae_fall = -1
    meas tran sae_fall when sae_node=$&half fall=1 td=$&edge_at
    let latched = -99
    if (sae_fall gt edge_at) and (sae_fall lt edge_at + high_phase)
      meas tran latched find v(rep_q) at=$&sae_fall
    end
    let sample_at = edge_at + period - 0.2n
    let sampled = -99
    meas tran sampled find v(rep_q) at=$&sample_at
    let want_pass = edge eq (ready_edge - 1)
    if (latched lt -1) or (sampled lt -1)
      let repq_held_errors = repq_held_errors + 1
    else
      if ((latched gt half) ne want_pass) or ((sampled gt half) ne want_pass)
        let repq_held_errors = repq_held_errors + 1
      end
    end
    let edge = edge + 1
  end
  if (cal_fail eq 0) and (code ne (ready_edge - first_trial_edge))
    let repq_held_errors = repq_held_errors + 1
  end
else
  let repq_held_errors = 99
end
