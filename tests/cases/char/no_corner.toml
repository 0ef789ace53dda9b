# No corner at all
kind = "cells"
