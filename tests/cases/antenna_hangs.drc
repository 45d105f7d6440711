# Stand-in for the antenna deck that never ends
sleep(3600)
