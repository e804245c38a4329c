#pragma once

#include <filesystem>
#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace cuvol::check {

struct Item {
    std::string key;
    double figure = 0;
    double bound = 0;
    std::string unit;
    bool pass = false;
    std::string note;
};

class Pending {
public:
    static Pending read(const std::filesystem::path& path);
    static Pending parse(const std::string& text, const std::string& source);

    const std::string* reason(const std::string& key) const;
    const std::vector<std::pair<std::string, std::string>>& rows() const { return rows_; }

private:
    std::vector<std::pair<std::string, std::string>> rows_;
};

bool key_matches(const std::string& pattern, const std::string& key);

struct Verdict {
    int misses = 0;
    int listed_misses = 0;
    int stale_rows = 0;
    bool empty = false;
    bool passed() const { return !empty && misses == 0 && stale_rows == 0; }
};

Verdict judge(const std::string& check, const std::vector<Item>& items, const Pending& pending, std::ostream& out);

}
