# Stand-in for tests/all.tcl in the make check tests. It prints the count line of
# STANDIN_FAILED failures and exits 1 when there are any.
failed="${STANDIN_FAILED:-0}"
echo "== stand-in"
echo "12 passed, $failed failed"
[ "$failed" -eq 0 ]
