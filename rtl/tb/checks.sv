package checks;

  // failed checks print as they happen, and every test ends with one result line
  string tests[$];
  int checks[$];
  int failed[$];

  function automatic int index(input string test);
    foreach (tests[i]) if (tests[i] == test) return i;
    tests.push_back(test);
    checks.push_back(0);
    failed.push_back(0);
    return tests.size() - 1;
  endfunction

  function automatic void check(input string test, input bit ok, input string what,
                                input string expected, input string seen);
    int i = index(test);
    checks[i]++;
    if (!ok) begin
      failed[i]++;
      $display("FAIL %s: %s: expected %s, seen %s", test, what, expected, seen);
    end
  endfunction

  function automatic void check_value(input string test, input string what,
                                      input longint expected, input longint seen);
    check(test, expected == seen, what, $sformatf("%0d", expected), $sformatf("%0d", seen));
  endfunction

  function automatic void report(input string test);
    int i = index(test);
    $display("result %s: %0d checks, %0d failed", test, checks[i], failed[i]);
  endfunction

endpackage
