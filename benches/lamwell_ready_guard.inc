* ready before the first access: the benches wait a fixed number of edges for calibration, so a
* ready that is not high a cycle before their first access means that they wrote and read an
* uncalibrated macro or slice. Needs ready_at (the first rise of ready, or -1), clock_start,
* period and first_access_edge; sets ready_by and ready_late, which the bench turns into errors.
let ready_by = clock_start + (first_access_edge - 1)*period
let ready_late = (ready_at lt clock_start) or (ready_at gt ready_by)
if ready_late
  echo "ready rose at $&ready_at s, not before $&ready_by s, a cycle before the first access"
end
