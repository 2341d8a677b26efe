* Vgs and gm/Id where a rising gate sweep (magnitudes in vgs and idv) passes the current
* target, interpolated between the two points either side
let gmv = abs(deriv(idv))
let above = mean(idv lt target) * length(idv)
let share = (target - idv[above - 1]) / (idv[above] - idv[above - 1])
let vgs_at = vgs[above - 1] + share * (vgs[above] - vgs[above - 1])
let gm_id_at = (gmv[above - 1] + share * (gmv[above] - gmv[above - 1])) / target
