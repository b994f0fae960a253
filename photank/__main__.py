"""photank command line, run as a module"""

from photank.cli import main

main()
