# Stand-in for the antenna deck that ends without a report
$stdout.puts("stand-in deck ran on #{$input}")
