# Stands in for signoff sim: the command log of the corner is FAKE_SIM_CASES/CORNER.log, and the exit code FAKE_SIM_EXIT.
while [ $# -gt 0 ]; do
    case $1 in
        --corner) corner=$2; shift ;;
        --out) out=$2; shift ;;
    esac
    shift
done
mkdir -p "$out/spec/loop/${corner}_wire_scale_1.0"
cp "$FAKE_SIM_CASES/$corner.log" "$out/spec/loop/${corner}_wire_scale_1.0/command.log"
exit "${FAKE_SIM_EXIT:-0}"
