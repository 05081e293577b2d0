* ----------------------------------------------------------------------------
* device_pairs.ctl   node-pair maxima for the device-voltage measure
* ----------------------------------------------------------------------------
* Sourced by the sampler and startup benches after they set win, a 0/1 vector
* over time, the list device_nodes and a vector of each name in it. Every pair
* of those nodes goes to device_pairs.txt with its largest magnitude, and
* fogsar.post rates each device on its own terminal pairs. wellmax is the
* largest rise of gate or csrc above cbtop, the n-well of xtop.
.control
echo "* largest magnitude of each node pair over the window" > device_pairs.txt
let first_index = 0
foreach first $device_nodes
  let second_index = 0
  foreach second $device_nodes
    if second_index > first_index
      let pair_max = vecmax(abs($first - $second)*win)
      echo "$first $second $&pair_max" >> device_pairs.txt
    end
    let second_index = second_index + 1
  end
  let first_index = first_index + 1
end

let wellmax = 0
foreach side xpair_xp xpair_xn
  let wellmax = max(wellmax, vecmax(({$side}_gate - {$side}_cbtop)*win))
  let wellmax = max(wellmax, vecmax(({$side}_csrc - {$side}_cbtop)*win))
end
.endc
