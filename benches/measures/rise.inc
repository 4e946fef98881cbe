* Slowest 10 to 90% rise of a probe over its first edges after an event

let rise_ps = 1000
let rise_faults = 1

* check the probe and the settings
if length(probe) > 1 and length(event) = 1 and length(edges) = 1 and length(supply) = 1
  let rise_faults = 0
end
if rise_faults > 0
  echo "probe, event, edges or supply is not set"
else
  let low = 0.1 * supply
  let high = 0.9 * supply

  * count the crossings of both levels after the event from the samples
  let points = length(probe)
  let late = time[1, points - 1] gt event
  let above_low = probe gt low
  let above_high = probe gt high
  let low_rises = floor(mean((above_low[1, points - 1] gt above_low[0, points - 2]) * late) * (points - 1) + 0.5)
  let high_rises = floor(mean((above_high[1, points - 1] gt above_high[0, points - 2]) * late) * (points - 1) + 0.5)
  if low_rises < edges or high_rises < edges
    echo "fewer than the asked rising edges of the probe after the event"
    let rise_faults = rise_faults + 1
  end
end

* Measure only edges that exist, and require each to pass 10% before 90%
* and 90% before the next edge's 10%, so that a glitch or an edge cut by
* the event cannot pair the levels of two different edges.
if rise_faults = 0
  let slowest = 0
  let previous_high = event
  let count = 1
  while count <= edges
    meas tran low_time when probe=$&low rise=$&count td=$&event
    meas tran high_time when probe=$&high rise=$&count td=$&event
    if low_time <= previous_high or high_time <= low_time
      echo "rising edge $&count of the probe does not pass both levels in order"
      let rise_faults = rise_faults + 1
    else
      if high_time - low_time > slowest
        let slowest = high_time - low_time
      end
    end
    let previous_high = high_time
    let count = count + 1
  end
  if rise_faults = 0
    let rise_ps = slowest * 1e12
  end
end
