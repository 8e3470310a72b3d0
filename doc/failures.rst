==========================================
KHN Filter Design Failures
==========================================

1 Record
========

Each design failure met on the way is kept here with its cause and its fix,
in the order in which it was met.

