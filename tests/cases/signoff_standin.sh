# Stand-in for signoff in the make check tests. It prints STANDIN_VERDICT, writes
# STANDIN_TABLE as the spec table when that is set, and exits with STANDIN_STATUS.
if [ "$*" != "run signoff/frontend.toml" ]; then
    echo "signoff stand-in: unexpected arguments: $*" >&2
    exit 3
fi
if [ -n "${STANDIN_TABLE:-}" ]; then
    mkdir -p build/signoff/frontend/spec
    printf '%s\n' "$STANDIN_TABLE" >build/signoff/frontend/spec/table.md
fi
echo "$STANDIN_VERDICT"
exit "$STANDIN_STATUS"
