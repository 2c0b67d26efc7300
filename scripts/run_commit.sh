#!/bin/sh
# The commit that names a run in the documents, with -dirty when its sources have changed
set -eu
top=$(git rev-parse --show-toplevel)
cd "$top"

# The sources decide the results: circuits, benches, layout, RTL, model, flow, the sign-off and
# crossings configurations, the scripts (some run as benches), the fault patches and the Makefile.
# doc/ and README.md are written by the targets, so they are left out and never dirty a run.
sources="cells benches layout rtl model flow signoff crossings scripts tests/faults Makefile"

# the last commit that changed them
# shellcheck disable=SC2086
commit=$(git log -1 --format=%h -- $sources)
if [ -z "$commit" ]; then
  echo "run_commit: no commit holds the sources" >&2
  exit 1
fi

# untracked sources count too; ignored files (build/) do not
# shellcheck disable=SC2086
changes=$(git status --porcelain --untracked-files=all -- $sources)
if [ -n "$changes" ]; then
  commit="$commit-dirty"
fi
echo "$commit"
