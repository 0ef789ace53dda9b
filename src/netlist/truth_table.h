// Adder truth tables from Verilog UDPs
#pragma once

#include <string>

namespace tavel {

// Rows A B CIN = 000 to 111, A the high bit, as a string of '0' and '1'.
struct AdderTable {
    std::string sum;
    std::string cout;
};

inline const AdderTable kExactAdder{"01101001", "00010111"};

// Read the primitives CELL_sum and CELL_cout of a cell's functional Verilog.
// Every one of the 8 rows must appear once with a 0 or 1 output; anything else
// throws Error naming the file and line.
AdderTable read_adder_table(const std::string& path, const std::string& cell);
AdderTable parse_adder_table(const std::string& text, const std::string& cell, const std::string& file_name);

// Rows where a table differs from the exact adder, as "SUM at 010" and the like.
std::string describe_differences(const AdderTable& table);
int count_differences(const AdderTable& table);

}  // namespace tavel
