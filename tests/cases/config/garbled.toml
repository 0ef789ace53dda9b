# Unterminated string
cell = "tavel_test_inv

[pins]
A = "input"
