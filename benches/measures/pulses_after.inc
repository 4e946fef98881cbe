* Output pulses after an event

* count edges from the samples
let above = v(out) gt half
let points = length(above)
let rising = above[1, points - 1] gt above[0, points - 2]
let falling = above[1, points - 1] lt above[0, points - 2]
let rise_total = floor(mean(rising) * (points - 1) + 0.5)
let fall_total = floor(mean(falling) * (points - 1) + 0.5)
let ends_high = above[points - 1]

* check the level, the event and the period are set
let measure_faults = 1
if length(half) = 1 and length(event) = 1 and length(period) = 1
  let measure_faults = 0
end
if measure_faults > 0
  echo "half, event or period is not set"
end

* pair the k-th rise with the k-th fall, which needs out to start low
if above[0] > 0
  echo "out starts high, so its pulses cannot be paired"
  let measure_faults = measure_faults + 1
end
if rise_total <> fall_total + ends_high
  echo "out has $&rise_total rising and $&fall_total falling edges"
  let measure_faults = measure_faults + 1
end

* measure every complete pulse and keep those that end after the event
let pulse_count = 0
let pulses_before = 0
let first_pct = 0
let shortest = 1
let k = 1
while k <= fall_total
  let rise_time = -1
  let fall_time = -1
  meas tran rise_time when v(out)=$&half rise=$&k
  meas tran fall_time when v(out)=$&half fall=$&k
  if rise_time <= 0 or fall_time <= rise_time
    echo "pulse $&k: its edges were not found"
    let measure_faults = measure_faults + 1
  else
    let width = fall_time - rise_time
    if k = 1
      let first_pct = 100 * width / period
    end
    if fall_time > event
      let pulse_count = pulse_count + 1
      if width < shortest
        let shortest = width
      end
    else
      let pulses_before = pulses_before + 1
    end
  end
  let k = k + 1
end

* Read 0 % where no pulse ends after the event, none ends before it or an
* edge was not found, so that such a case cannot pass a minimum.
let shortest_pct = 100 * shortest / period
if pulse_count < 1
  echo "no complete pulse of out ends after the event"
  let shortest_pct = 0
end
if pulses_before < 1
  echo "no complete pulse of out ends before the event, so the gate was not yet open"
  let shortest_pct = 0
end
if measure_faults > 0
  let shortest_pct = 0
  let first_pct = 0
end
