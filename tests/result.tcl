# tests/result.tcl -- the tests' shared verdict line: `result OK TEXT` prints "ok" or "FAIL" and the text,
# counts the failures in the global nfail (the caller sets nfail 0) and returns OK.
proc result {ok what} {
  global nfail
  if {!$ok} { incr nfail }
  puts [format "%-4s %s" [expr {$ok ? "ok" : "FAIL"}] $what]
  return $ok
}
