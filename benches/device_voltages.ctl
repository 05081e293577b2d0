* device_voltages.ctl   sampler device voltages over a window
* Sourced by the sampler and startup benches after they set win, a 0/1
* vector over time, and the pair's inner nodes as vectors (gate_p, cbtop_p,
* cbbot_p, csrc_p, pgate_p, gmid_p and the same with _n). devmax is the
* largest terminal-pair magnitude of the switch, bootstrap and booster devices.
* wellmax is the largest rise of gate or csrc above cbtop, the n-well of xtop,
* whose junctions to those nodes must never forward-bias.
.control
let dall = vector(60)*0
let wellmax = 0
let side = 0
while side < 2
  let base = side*24
  if side = 0
    let vi = v(vinp)
    let vo = v(topp)
    let g  = gate_p
    let ct = cbtop_p
    let cb = cbbot_p
    let cs = csrc_p
    let pg = pgate_p
    let gm = gmid_p
  else
    let vi = v(vinn)
    let vo = v(topn)
    let g  = gate_n
    let ct = cbtop_n
    let cb = cbbot_n
    let cs = csrc_n
    let pg = pgate_n
    let gm = gmid_n
  end
  let bo = v(boost)
  let sa = v(sample)
  let sb = v(sample_b)
  let vd = v(vdd)
  let dall[base+0]  = vecmax(abs(g - vi)*win)
  let dall[base+1]  = vecmax(abs(g - vo)*win)
  let dall[base+2]  = vecmax(abs(vi - vo)*win)
  let dall[base+3]  = vecmax(abs(bo - vd)*win)
  let dall[base+4]  = vecmax(abs(bo - ct)*win)
  let dall[base+5]  = vecmax(abs(vd - ct)*win)
  let dall[base+6]  = vecmax(abs(sb - cb)*win)
  let dall[base+7]  = vecmax(abs(cb)*win)
  let dall[base+8]  = vecmax(abs(vd - g)*win)
  let dall[base+9]  = vecmax(abs(vd - gm)*win)
  let dall[base+10] = vecmax(abs(g - gm)*win)
  let dall[base+11] = vecmax(abs(sb - gm)*win)
  let dall[base+12] = vecmax(abs(gm)*win)
  let dall[base+13] = vecmax(abs(g - cb)*win)
  let dall[base+14] = vecmax(abs(vi - cb)*win)
  let dall[base+15] = vecmax(abs(pg - g)*win)
  let dall[base+16] = vecmax(abs(pg - cs)*win)
  let dall[base+17] = vecmax(abs(g - cs)*win)
  let dall[base+18] = vecmax(abs(sa - pg)*win)
  let dall[base+19] = vecmax(abs(pg - vd)*win)
  let dall[base+20] = vecmax(abs(sa - cb)*win)
  let dall[base+21] = vecmax(abs(sb - vd)*win)
  let dall[base+22] = vecmax(abs(pg - cb)*win)
  let dall[base+23] = vecmax(abs(sa - vi)*win)
  let wellmax = max(wellmax, vecmax((g - ct)*win))
  let wellmax = max(wellmax, vecmax((cs - ct)*win))
  let side = side + 1
end
let kk = v(xboost.kick)
let kb = v(xboost.kick_b)
let au = v(xboost.aux)
let bo = v(boost)
let vd = v(vdd)
let dall[48] = vecmax(abs(kk)*win)
let dall[49] = vecmax(abs(kk - vd)*win)
let dall[50] = vecmax(abs(kb)*win)
let dall[51] = vecmax(abs(kb - vd)*win)
let dall[52] = vecmax(abs(au - vd)*win)
let dall[53] = vecmax(abs(au - bo)*win)
let dall[54] = vecmax(abs(bo - vd)*win)
let dall[55] = vecmax(abs(v(sample))*win)
let dall[56] = vecmax(abs(v(sample) - vd)*win)
let dall[57] = vecmax(abs(v(sample_b))*win)
let dall[58] = vecmax(abs(v(sample) - kk)*win)
let dall[59] = vecmax(abs(v(sample_b) - kb)*win)
let devmax = vecmax(dall)
.endc
