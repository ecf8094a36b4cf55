# Model parameter runs, shared by the sweep and parameter-set scripts

# Name the source tree; MODEL_SWEEP_SOURCE describes one that is not a git checkout
source_name() {
    local commit
    if [ -n "${MODEL_SWEEP_SOURCE:-}" ]; then
        echo "$MODEL_SWEEP_SOURCE"
    elif commit=$(git rev-parse --short HEAD 2>/dev/null); then
        if [ -n "$(git status --porcelain 2>/dev/null)" ]; then
            commit="$commit with local changes"
        fi
        echo "$commit"
    else
        echo "unknown, not a git checkout"
    fi
}

# Write the configuration that takes the model bench's parameters only
write_parameter_config() {
    local target=$1 writer=$2
    cat > "$target" <<TOML
# Written by $writer
include = "signoff/driver.toml"

[[bench]]
name = "model_parameters"
command = "bash benches/model.sh --parameters-only"
cell = ["carrier_core", "comparator", "reference_divider", "ota_trim", "loop_network", "gate_driver", "bridge_leg"]
TOML
}
