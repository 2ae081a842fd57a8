#!/usr/bin/env bash
# signoff_all.sh FIRST [OTHER...]: signoff run on every configuration, for make test.
#
# FIRST runs in the background and prints as it goes. Its planted faults run last, each
# in a signoff run of its own on one core with its corners one after another, so most
# cores idle then: the other configurations start once FIRST has reached its faults (or
# has ended), one after another at nice 10, and each prints its log when it ends. The
# exit status is 1 if any run did not exit 0.
set -u
if [ $# -lt 1 ]; then
	echo "signoff_all.sh: give the first configuration" >&2
	exit 2
fi
first=$1
shift
first_name=$(basename "$first" .toml)
logs=build/signoff_all
rm -rf "build/signoff/$first_name" "$logs"
mkdir -p "$logs"

# FIRST
echo "signoff run $first"
first_start=$(date +%s)
signoff run "$first" &
first_pid=$!

# WAIT FOR ITS FAULTS
while kill -0 "$first_pid" 2>/dev/null && [ ! -d "build/signoff/$first_name/faults" ]; do
	sleep 10
done

# THE OTHERS
status=0
for config in "$@"; do
	start=$(date +%s)
	log="$logs/$(basename "$config" .toml).log"
	if nice -n 10 signoff run "$config" > "$log" 2>&1; then code=0; else code=$?; fi
	{
		echo "signoff run $config"
		cat "$log"
		echo "signoff run $config: $(( $(date +%s) - start )) s, exit $code"
	}
	[ "$code" -eq 0 ] || status=1
done

# FIRST CONFIGURATION'S END
if wait "$first_pid"; then code=0; else code=$?; fi
echo "signoff run $first: $(( $(date +%s) - first_start )) s, exit $code"
[ "$code" -eq 0 ] || status=1
exit "$status"
