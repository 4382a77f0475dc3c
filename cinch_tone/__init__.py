# cinch-tone sizing tool
