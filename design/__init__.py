"""Design explorations and sizing studies (not the library flow; alder/ does not import this package).

Run the studies from the repository root as modules, e.g. `python -m design.lsdesign.explore --list`.
What lives here and where each study's findings are: design/README.md.
"""
