"""ivwatch command"""

from .cli import main

main()
