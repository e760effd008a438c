deck that converges only with the gmin retry option
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
* .options lines also set front-end variables, so the retry is visible here
if $?gminsteps
  let va = v(a)
  echo "va = $&va"
else
  echo "no convergence without gmin stepping"
  quit 1
end
.endc
.end
