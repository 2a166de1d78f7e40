* trim pins and test pin, with the code picked at 27 C from the test pin before the bench runs

.param code=8
* the bits follow the supply, as logic on the same rail would during a supply ramp
etrim3 trim[3] 0 vdd 0 {floor(code/8)}
etrim2 trim[2] 0 vdd 0 {floor(code/4)-2*floor(code/8)}
etrim1 trim[1] 0 vdd 0 {floor(code/2)-2*floor(code/4)}
etrim0 trim[0] 0 vdd 0 {code-2*floor(code/2)}

vtest test_source 0 0.9
rtest ibias_test test_source 100

* same rule as the trim procedure: the code whose test-pin current is nearest 20 uA at 27 C.
* each reset restores the corner temperature of the header, so the bench itself runs at its corner
.control
set num_threads=1
let readings = vector(16)
let code = 0
repeat 16
  alterparam code = $&code
  reset
  option temp = 27
  op
  let readings[$&code] = -i(vtest)
  let code = code + 1
end

let best = 0
let code = 1
repeat 15
  if abs(readings[$&code] - 20u) < abs(readings[$&best] - 20u)
    let best = code
  end
  let code = code + 1
end
let trim_code = best
let trim_reading_ua = readings[$&best]*1e6
print trim_code trim_reading_ua
alterparam code = $&best
reset

* later decks make their own vectors, which must not land in the plot of the last search run
setplot const
.endc
