* Low and high phases of ref and pump pulses a reference cycle, after an event

let low_ns = 0
let high_ns = 0
let pulse_errors = 1000
let phase_faults = 1

* check the probes and the settings
if length(probe) > 1 and length(pulse) = length(probe) and length(event) = 1 and length(cycles) = 1 and length(supply) = 1
  let phase_faults = 0
end
if phase_faults > 0
  echo "probe, pulse, event, cycles or supply is not set"
else
  let half = 0.5 * supply
  let floor_level = 0.1 * supply

  * count the falls of the probe after the event from the samples
  let points = length(probe)
  let late = time[1, points - 1] gt event
  let above = probe gt half
  let falls = floor(mean((above[1, points - 1] lt above[0, points - 2]) * late) * (points - 1) + 0.5)
  let pulse_above = pulse gt half
  let pulse_rises = (pulse_above[1, points - 1] gt pulse_above[0, points - 2])

  * A cycle runs from one fall of ref to the next. Cycles that the run does
  * not reach count as pulse errors and read a low phase of zero.
  let pulse_errors = 0
  let shortest_low = 1
  let shortest_high = 1
  if falls < cycles + 1
    echo "ref falls $&falls times after the event, fewer than the cycles asked and one"
    let pulse_errors = cycles + 1 - falls
    if falls < 1
      let pulse_errors = cycles
    end
    let shortest_low = 0
    let shortest_high = 0
  end
  let count = 1
  while count <= cycles and count < falls
    let next = count + 1
    let fall_time = -1
    let next_fall = -1
    let rise_time = -1
    meas tran fall_time when probe=$&half fall=$&count td=$&event
    meas tran next_fall when probe=$&half fall=$&next td=$&event
    meas tran rise_time when probe=$&half rise=1 td=$&fall_time
    if fall_time <= event or next_fall <= fall_time or rise_time <= fall_time or rise_time >= next_fall
      echo "cycle $&count: the edges of ref were not found in order"
      let phase_faults = phase_faults + 1
    else
      * A low phase that never reaches 10% of the supply is a runt and reads zero.
      meas tran lowest min probe from=$&fall_time to=$&rise_time
      let low = rise_time - fall_time
      if lowest > floor_level
        echo "cycle $&count: ref stays above 10% of the supply in its low phase"
        let low = 0
      end
      if low < shortest_low
        let shortest_low = low
      end
      if next_fall - rise_time < shortest_high
        let shortest_high = next_fall - rise_time
      end

      * exactly one pump pulse a cycle
      let inside = (time[1, points - 1] ge fall_time) * (time[1, points - 1] lt next_fall)
      let pulses = floor(mean(pulse_rises * inside) * (points - 1) + 0.5)
      if pulses <> 1
        echo "cycle $&count: $&pulses pump pulses"
        let pulse_errors = pulse_errors + 1
      end
    end
    let count = count + 1
  end
  if phase_faults = 0
    let low_ns = shortest_low * 1e9
    let high_ns = shortest_high * 1e9
  else
    let pulse_errors = pulse_errors + phase_faults
  end
end
