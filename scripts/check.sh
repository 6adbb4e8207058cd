#!/usr/bin/env bash
# Build from source, sign off every configuration, run the tests and print what is still open.
set -euo pipefail
cd "$(dirname "$0")/.."

step() {
	local name=$1
	shift
	local start=$SECONDS
	echo "== $name"
	"$@"
	echo "== $name took $((SECONDS - start)) s"
}

step "gm/ID tables" make tables
step "layouts" make layout
step "sign-off" make signoff
step "tests" make test
step "pending" make pending
