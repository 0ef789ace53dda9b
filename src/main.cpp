// tavel command line
#include <cstring>
#include <iostream>
#include <string>

#include "core/error.h"
#include "layout/generate.h"

namespace {

int usage() {
    std::cerr << "usage: tavel gen CELL [--cells DIR] [--out DIR]\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) return usage();
    std::string command = argv[1];
    std::string cell = argv[2];
    std::string cells_dir = "cells", out_dir = "build";
    for (int i = 3; i < argc; ++i) {
        if (!std::strcmp(argv[i], "--cells") && i + 1 < argc) cells_dir = argv[++i];
        else if (!std::strcmp(argv[i], "--out") && i + 1 < argc) out_dir = argv[++i];
        else return usage();
    }

    try {
        if (command == "gen") {
            tavel::generate_cell(cells_dir, cell, out_dir);
            return 0;
        }
        return usage();
    } catch (const tavel::Error& error) {
        std::cerr << "tavel: " << error.what() << "\n";
        return 1;
    }
}
