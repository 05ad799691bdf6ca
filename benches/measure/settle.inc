* settling time of vector settle_sig to within settle_band of settle_final, counted from settle_from
* 0 where the signal never leaves the band after settle_from
let settle_dev = abs(settle_sig - settle_final)
let settle_at = settle_from
meas tran settle_at when settle_dev=$&settle_band cross=last from=$&settle_from to=$&settle_to
let settle_us = (settle_at - settle_from)*1e6
