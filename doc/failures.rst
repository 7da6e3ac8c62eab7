.. ----------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=========================
masbpres design failures
=========================

Each failure met while the blocks were designed is kept here with its cause
and its fix, in the order in which it was met.

