# A configuration for tests/ci/test_ci_plan.sh alone: plan_full.toml less the bench spurs, which the small plan runs.
include = "signoff/kiloclock.limits.toml"

[[bench]]
name = "loop"
command = "true"

[[bench]]
name = "loop_sq"
command = "true"

[[bench]]
name = "flow"
command = "true"

[[bench]]
name = "model"
command = "true"

[[bench]]
name = "pump"
command = "true"

[[bench]]
name = "osc"
command = "true"

[[bench]]
name = "duty"
command = "true"

[[bench]]
name = "gate"
command = "true"

[[bench]]
name = "powerup"
command = "true"

[[bench]]
name = "logic"
command = "true"

[[bench]]
name = "extra"
command = "true"

[[fault]]
name = "a_fault"
patch = "x.patch"
fails = "spec:range_high"
