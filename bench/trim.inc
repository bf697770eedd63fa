* ---------------------------------------------------------------
* trim.inc  C_B and output code trim
* ---------------------------------------------------------------
.control

* working vectors
* They are made in the const plot so that they survive the destroy before
* every analysis.
setplot const
let trim_code        = 0
let trim_value       = 0
let trim_valid       = 0
let trim_error       = 0
let trim_best        = 0
let trim_cb_code     = 0
let trim_out_code    = 0

* accepted windows
* A value outside these (NaN and inf included) is a failed measurement.
* Comparisons are written lt and gt, because < and > on a let line are
* taken as file redirection.
let trim_psr_min     = -200
let trim_psr_max     =  200
let trim_vout_min    =  0
let trim_vout_max    =  1.8
let trim_vout_target =  1.2

* ---------------------------------------------------------------
* C_B code, rejection at 100 kHz
* ---------------------------------------------------------------
alterparam trimming=1
alterparam trim_iload=20m

* Ties keep the lower code, because the comparison is strict and the
* codes are swept upwards. The same holds for the output code.
let trim_code = 0
while trim_code lt 8
  alterparam cb_code=$&trim_code
  reset
  option temp=27

  * A failed AC leaves the previous plot current, so every plot is
  * destroyed first to avoid reading a stale v(vout).
  destroy all
  ac lin 1 100k 100k

  * A let that fails (missing or empty vector, db of zero) keeps the old
  * value, so the sentinel is set first and the window rejects it.
  let trim_value = 1e99
  let trim_value = db(v(vout)/v(vin))
  let trim_valid = 0
  let trim_valid = (trim_value gt trim_psr_min) & (trim_value lt trim_psr_max)

  * Quit rather than continue, so the bench never runs on default codes.
  if trim_valid eq 0
    echo Error: trim found no valid rejection at C_B code $&trim_code
    quit 1
  end

  set trim_index = "$&trim_code"
  echo trim_psr_cb{$trim_index}_db = $&trim_value

  if (trim_code eq 0) | (trim_value lt trim_best)
    let trim_best    = trim_value
    let trim_cb_code = trim_code
  end
  let trim_code = trim_code + 1
end

* ---------------------------------------------------------------
* Output code, VOUT nearest target at 1 mA
* ---------------------------------------------------------------
alterparam cb_code=$&trim_cb_code
alterparam trim_iload=1m

let trim_code = 0
while trim_code lt 16
  alterparam out_code=$&trim_code
  reset
  option temp=27

  destroy all
  op

  let trim_value = 1e99
  let trim_value = v(vout)
  let trim_valid = 0
  let trim_valid = (trim_value gt trim_vout_min) & (trim_value lt trim_vout_max)

  if trim_valid eq 0
    echo Error: trim found no valid VOUT at output code $&trim_code
    quit 1
  end

  set trim_index = "$&trim_code"
  echo trim_vout_code{$trim_index}_v = $&trim_value

  let trim_error = abs(trim_value - trim_vout_target)
  if (trim_code eq 0) | (trim_error lt trim_best)
    let trim_best     = trim_error
    let trim_out_code = trim_code
  end
  let trim_code = trim_code + 1
end

* ---------------------------------------------------------------
* Hold codes, return to bench conditions
* ---------------------------------------------------------------
alterparam out_code=$&trim_out_code
alterparam trimming=0
reset
destroy all

echo trim_cb_code = $&trim_cb_code
echo trim_out_code = $&trim_out_code

unset trim_index
unlet trim_code trim_value trim_valid trim_error trim_best
unlet trim_psr_min trim_psr_max trim_vout_min trim_vout_max trim_vout_target

.endc
