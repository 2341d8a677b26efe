* threshold by the gm-max method, from a gate sweep at |Vds| = vds_probe (magnitudes in
* vgs and idv): the tangent at the steepest point taken to zero current, less Vds / 2
let gmv = abs(deriv(idv))
let gm_peak = vecmax(gmv)
let at_peak = gmv ge gm_peak
let vgs_peak = mean(at_peak * vgs) / mean(at_peak)
let id_peak = mean(at_peak * idv) / mean(at_peak)
let vth_v = vgs_peak - id_peak / gm_peak - vds_probe / 2
