# Stand-in for the antenna deck that stops with an error
raise "stand-in deck stops"
