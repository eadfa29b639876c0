puts "done = 1"
