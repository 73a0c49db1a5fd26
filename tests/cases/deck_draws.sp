* deck_draws: Monte Carlo draws of sw_polycd in one session; each draw re-reads the deck after
* `setseed` of its own seed, and R1 = 1 + sw_polycd*1e9 turns the draw into the current of V1
@MODELS@
V1 p 0 1
R1 p 0 {1 + sw_polycd*1e9}
.control
let k = 0
foreach seed @SEEDS@
  setseed $seed
  mc_source
  op
  echo "BC k=$&k seed=$seed i=$&i(v1)"
  destroy all
  let k = k + 1
end
echo "BC arc=draws status=measured"
.endc
.end
