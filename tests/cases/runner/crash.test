error "this test file stops before its summary"
