* First output pulse after an event

let first_high_pct = 0
let first_low_pct = 0
let first_pulse_pct = 0

* check the level, the event and the period are set
let measure_faults = 1
if length(half) = 1 and length(event) = 1 and length(period) = 1
  let measure_faults = 0
end
if measure_faults > 0
  echo "half, event or period is not set"
else

  * count edges before and after the event from the samples
  let above = v(out) gt half
  let points = length(above)
  let late = time[1, points - 1] gt event
  let rising = above[1, points - 1] gt above[0, points - 2]
  let falling = above[1, points - 1] lt above[0, points - 2]
  let rises_after = floor(mean(rising * late) * (points - 1) + 0.5)
  let falls_after = floor(mean(falling * late) * (points - 1) + 0.5)
  let edges_before = floor(mean((rising + falling) * (1 - late)) * (points - 1) + 0.5)

  * Require out low and still up to the event, so that the edges after it
  * alternate from a rise and a pulse left over from before cannot be read.
  if above[0] > 0 or edges_before > 0
    echo "out is not low and still before the event"
    let measure_faults = measure_faults + 1
  end

  * measure only the edges that exist, and check each against the one before
  let first_rise = -1
  let first_fall = -1
  let second_rise = -1
  if rises_after >= 1 and falls_after >= 1
    meas tran first_rise when v(out)=$&half rise=1 td=$&event
    meas tran first_fall when v(out)=$&half fall=1 td=$&first_rise
    if first_rise <= event or first_fall <= first_rise
      echo "the first pulse's edges were not found"
      let measure_faults = measure_faults + 1
    else
      let first_high_pct = 100 * (first_fall - first_rise) / period
    end
  else
    echo "no complete pulse of out after the event"
  end
  if rises_after >= 2 and first_fall > first_rise
    meas tran second_rise when v(out)=$&half rise=1 td=$&first_fall
    if second_rise <= first_fall
      echo "the second pulse's rise was not found"
      let measure_faults = measure_faults + 1
    else
      let first_low_pct = 100 * (second_rise - first_fall) / period
    end
  else
    echo "no complete low gap of out after the first pulse"
  end
end

* Read 0 % where a pulse or gap is missing or an edge was not found, so
* that such a case cannot pass a minimum.
if measure_faults > 0
  let first_high_pct = 0
  let first_low_pct = 0
end
let first_pulse_pct = first_high_pct
if first_low_pct < first_high_pct
  let first_pulse_pct = first_low_pct
end
